cutoff_hz = 10e6
transconductance_s = 400e-6
clock_period_s = 50e-9
ladder_ratio = 10.0
unit_plate_f = 123e-15

[terms]
plate_f = 122.94e-15
parasitic_f = [555.95e-15, 835.40e-15, 460.47e-15, 373.97e-15]
capacitor_load_f = 378.2e-15
capacitor_plates = 32
replica_balance_pct = -3.897
forward_ratio = [1.00457, 1.00476, 0.98232]
forward_phase_deg = [-3.530, -3.723, -1.928, -1.886]
feedback_pct = [-0.574, -0.583, 8.404, 8.442]
feedback_phase_deg = [-3.338, -3.577, -0.774, -0.859]
node_gr = [82.17, 102.32, 113.78, 171.71]
cdu_gain_n = 0.872
cdu_phase_n_deg = -1.532
phase_frequency_hz = 10e6
ladder_ratio = 10.0
