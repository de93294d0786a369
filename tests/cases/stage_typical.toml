g_inf = 2.10
loop_gain = 8.0
tau_ns = 0.45
cubic = -0.02
offset_mv = 2
delay_ps = 15
delay_lin_ps = 1
delay_quad_ps = 0.3
noise_uv = 235
thr_hi_mv = 130
thr_lo_mv = -120
memory_uv = 20
seed = 1
