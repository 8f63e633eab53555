* test case: two values of vddl
.param vdd=3.0
.param vddl=1.08
.param vddl=1.2
.end
