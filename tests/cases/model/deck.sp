wimqfg test deck
v1 a 0 {level}
r1 a 0 1k
.param level=1
.control
op
.endc
.end
