cutoff_hz = 10e6
transconductance_s = "400u"
clock_period_s = 50e-9
ladder_ratio = 10.0
unit_plate_f = 123e-15
