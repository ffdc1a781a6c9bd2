op_stepping_failed.sp: current into a capacitor with no DC path
i1 0 n1 1u
c1 n1 0 1n
r2 n2 0 1k
v2 n2 0 1
.control
set num_threads=1
tran 1u 20u
print v(n1)[10]
.endc
.end
