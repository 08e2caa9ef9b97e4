isf known answer: ideal LC tank with a cubic negative conductance

* run settings, written by scripts/isf.py
.include isf_run.inc
.csparam tstop={tstop}
.csparam tmax={tmax}

* tank
* 1 pF and 1.0132 nH resonate at 5 GHz. The 1 kohm legs give each node a DC
* path and add 2 kohm across the tank, so the loss is 400 ohm (Q = 12.6).
ltank col_p col_n 1.0132n
ctank col_p col_n 1p
rloss col_p col_n 500
rleg_p col_p 0 1k
rleg_n col_n 0 1k

* negative conductance
* i = -g1 v + g3 v^3 with g1 - 1/400 = 1 mS settles at 0.7 V, and a purely
* conductive nonlinearity leaves the carrier phase alone, so Gamma = -sin(theta).
.param g1=2.75m g3={4*(g1-2.5m)/(3*0.7*0.7)}
bneg col_p col_n i={-g1*v(col_p,col_n)+g3*v(col_p,col_n)*v(col_p,col_n)*v(col_p,col_n)}

* start kick, as in benches/isf.sp
istart col_p col_n pwl(0 0 10p 0 20p 25m 40p 25m 50p 0)

* charge kicks, as in benches/isf.sp
.subckt isf_kick p n tk=1 q=0 sigma=2p
bpulse n p i={q/(sqrt(2*pi)*sigma)}*exp(-0.5*((time-tk)/sigma)^2)
.ends isf_kick
.include isf_kicks.inc

* frequency probe, as in benches/isf.sp
cprobe col_p col_n {cprobe}

.options method=trap reltol=1e-3

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
tran $&tmax $&tstop 0 $&tmax
let dcol = v(col_p) - v(col_n)
wrdata isf.txt dcol
.endc
.end
