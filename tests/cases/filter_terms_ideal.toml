cutoff_hz = 10e6
transconductance_s = 400e-6
clock_period_s = 50e-9
ladder_ratio = 10.0
unit_plate_f = 100e-15

[terms]
plate_f = 100e-15
parasitic_f = [0.0, 0.0, 0.0, 0.0]
capacitor_load_f = 0.0
capacitor_plates = 40
replica_balance_pct = 0.0
forward_ratio = [1.0, 1.0, 1.0, 1.0]
forward_phase_deg = [0.0, 0.0, 0.0, 0.0]
feedback_pct = [0.0, 0.0, 0.0, 0.0]
feedback_phase_deg = [0.0, 0.0, 0.0, 0.0]
node_gr = [1e9, 1e9, 1e9, 1e9]
cdu_gain_n = 1.0
cdu_phase_n_deg = 0.0
phase_frequency_hz = 10e6
ladder_ratio = 10.0
