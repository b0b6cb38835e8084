raw reader case: 1 GHz sine of 0.5 V into 1 kohm
V1 a 0 sin(0 0.5 1g)
R1 a 0 1k
.control
set num_threads=1
tran 5p 3n
write $rawfile v(a) i(v1)
.endc
.end
