* test case: no ripple on the supply
.param vddl=1.2
.control
ac dec 10 10 10meg
.endc
.end
