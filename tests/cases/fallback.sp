* operating point that only the transient-op fallback reaches: the load never takes the source's current
Ia 0 a dc 1m
Ba a 0 I = 0.4m*(1+tanh(v(a)))
C1 a 0 1n
.control
set num_threads=1
op
print v(a)
.endc
.end
