cutoff_hz = 10e6
transconductance_s = 400e-6
ladder_ratio = 10.0
unit_plate_f = 123e-15
