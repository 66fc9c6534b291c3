Line loads of one rf_pair tile
* review2_loads.sp  study deck, charge drawn by each pair line
*=============================================================================

* ss, 1.62 V, 27 C. Every line ramps 0 to VDD in 100 ps with the others held.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.include ../../cells/rf_pair.spice
.temp 27

.param vdd=1.62
.param tr=100p

Vdd vpwr 0 {vdd}

* RWL0, word 0 holds 1
Xrh wblh wbbh rblh 0 0 rwlh 0 vpwr 0 rf_pair
Vrh rwlh 0 pwl(0 0 1n 0 '1n+tr' {vdd})
Vbh wblh 0 0
Vch wbbh 0 {vdd}
Vlh rblh 0 {vdd}

* RWL0, word 0 holds 0
Xrl wbll wbbl rbll 0 0 rwll 0 vpwr 0 rf_pair
Vrl rwll 0 pwl(0 0 1n 0 '1n+tr' {vdd})
Vbl wbll 0 0
Vcl wbbl 0 {vdd}
Vll rbll 0 {vdd}

* WWL0, bit lines at the stored data
Xw wblw wbbw rblw wwlw 0 0 0 vpwr 0 rf_pair
Vw wwlw 0 pwl(0 0 1n 0 '1n+tr' {vdd})
Vbw wblw 0 0
Vcw wbbw 0 {vdd}
Vlw rblw 0 {vdd}

* WBL, word lines low
Xb wblb wbbb rblb 0 0 0 0 vpwr 0 rf_pair
Vb wblb 0 pwl(0 0 1n 0 '1n+tr' {vdd})
Vcb wbbb 0 {vdd}
Vlb rblb 0 {vdd}

* RBL, word lines low
Xr wblr wbbr rblr 0 0 0 0 vpwr 0 rf_pair
Vr rblr 0 pwl(0 0 1n 0 '1n+tr' {vdd})
Vbr wblr 0 0
Vcr wbbr 0 {vdd}

.ic v(xrh.q0)=1.62 v(xrh.qb0)=0 v(xrh.q1)=0 v(xrh.qb1)=1.62
.ic v(xrl.q0)=0 v(xrl.qb0)=1.62 v(xrl.q1)=0 v(xrl.qb1)=1.62
.ic v(xw.q0)=0 v(xw.qb0)=1.62 v(xw.q1)=0 v(xw.qb1)=1.62
.ic v(xb.q0)=1.62 v(xb.qb0)=0 v(xb.q1)=0 v(xb.qb1)=1.62
.ic v(xr.q0)=1.62 v(xr.qb0)=0 v(xr.q1)=0 v(xr.qb1)=1.62

.control
set num_threads=1
set rndseed=1
tran 1p 2.5n uic
meas tran q_rwl_q1 integ i(Vrh) from=0.9n to=2.4n
meas tran q_rwl_q0 integ i(Vrl) from=0.9n to=2.4n
meas tran q_wwl    integ i(Vw)  from=0.9n to=2.4n
meas tran q_wbl    integ i(Vb)  from=0.9n to=2.4n
meas tran q_rbl    integ i(Vr)  from=0.9n to=2.4n
let c_rwl_q1_ff = -q_rwl_q1/1.62*1e15
let c_rwl_q0_ff = -q_rwl_q0/1.62*1e15
let c_wwl_ff    = -q_wwl/1.62*1e15
let c_wbl_ff    = -q_wbl/1.62*1e15
let c_rbl_ff    = -q_rbl/1.62*1e15
print c_rwl_q1_ff c_rwl_q0_ff c_wwl_ff c_wbl_ff c_rbl_ff
.endc
.end
