op_gmin_completed.sp: diode load solved by gmin stepping
v1 a 0 dc 5
r1 a b 1k
d1 b 0 dmod
.model dmod d is=1e-14 n=1
.options noopiter
.control
set num_threads=1
op
print v(b)
.endc
.end
