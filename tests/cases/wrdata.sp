* wrdata format
v1 a 0 pwl(0 0 1n 1)
r1 a b 1k
r2 b 0 1k
.control
set wr_singlescale
set wr_vecnames
tran 10p 1n
wrdata wrdata.txt v(a) v(b) v1#branch
.endc
.end
