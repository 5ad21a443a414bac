rc delay
v1 in 0 pwl(0 0 1n 0 1.1n 1.8)
r1 in out 1k
c1 out 0 1p
.control
foreach load 1e-12 2e-12
  alter c1 $load
  tran 1p 6n
  meas tran delay trig v(in) val=0.9 rise=1 targ v(out) val=0.9 rise=1
  echo "result 3 $load delay=$&delay"
end
.endc
.end
