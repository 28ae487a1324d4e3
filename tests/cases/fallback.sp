* operating point that only the transient-op fallback reaches: the current source has no zero
V1 in 0 dc 1
R1 in a 1k
Ba a 0 I = 2e-3*u(v(a)-0.5) - 1e-3
C1 a 0 1n
.control
set num_threads=1
op
print v(a)
.endc
.end
