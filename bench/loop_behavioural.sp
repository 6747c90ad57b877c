gista closed loop with behavioural leaves, 5.0 GHz, N = 20, 300 ps phase step

.param vdd=0.7 cscale=1.0 cwire=0.15f

* fbc rises at 6.8767 ns and every 4 ns after it, and the behavioural refrx delays ref by 60.1 ps,
* so ref reaches the detector phase_step ahead of fbc
.param t_fbc=6.8767n t_refrx=60.1p phase_step=300p
.param t_ref0={t_fbc + 4n - phase_step - t_refrx} ncycles=40 tmax=1p

.include behavioural.sp
.include ../spice/gista.sp
.include loop.sp
.end
