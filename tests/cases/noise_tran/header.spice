* corner header of the noise_tran tests, in the form that signoff writes
.temp 27
.param vdd=1.8
.param cd=5e-12
.param ileak=1e-10
.param cload=1e-12
.param tpeak=1e-06
.param qfull=5e-14
