* Level-1 stand-in models for the whole-path bench tests
.model nch nmos level=1 vto=0.45 kp=200u lambda=0.05 cgso=0.3n cgdo=0.3n
.model pch pmos level=1 vto=-0.45 kp=80u lambda=0.05 cgso=0.3n cgdo=0.3n
.param vdd=1.8
