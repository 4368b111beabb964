* Stand-in for the sign-off header: no kit models, and a temperature and supply that the bench must override
.option seed=1
.temp 60
.param vdd=3.45
.param vddd=1.2
