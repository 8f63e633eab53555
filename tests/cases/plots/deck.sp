* test case: a corner's parameters written twice, and a ripple of 0.5 V
.temp -40
.param vdd=3.0
.param vddl=1.08
.param code1 = 0 code2 = 0
.param vdd=3.0
.param vddl=1.08 spare=0
.control
alter vsupply acmag=0.5
ac dec 10 10 10meg
alter vsupply acmag=0
.endc
.end
