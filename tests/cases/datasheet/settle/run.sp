* run at tt
.param vicm=0.0
.param tstep = 1u
.param vst = 0.075
