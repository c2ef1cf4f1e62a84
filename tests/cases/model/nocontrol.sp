wimqfg test deck without control
v1 a 0 1
.op
.end
