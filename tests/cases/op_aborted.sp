op_aborted.sp: diode stack whose operating point cannot be found
v1 a 0 dc 100
d1 a b dmod
d2 b 0 dmod
r1 b 0 1e12
.model dmod d is=1e-30 n=1
.options itl1=3 gminsteps=1
.control
set num_threads=1
op
print v(b)
.endc
.end
