* A constants file for tests/test_noise.py, written by the project (the layout of benches/inc/noise_a.sp).
.param nz_div=1
.param nz_step=20u nz_k1=8
.param nz_x=0.6
.param nz_q=1.602176634e-19
.param nz_t={nz_step/nz_div}
