cutoff_hz = 10e6
transconductance_s = 400e-6
clock_period_s = 50 ns
ladder_ratio = 10.0
unit_plate_f = 123e-15
