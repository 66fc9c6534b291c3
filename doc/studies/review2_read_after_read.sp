Second review case 1, read of 0 right after a read of 1
* review2_read_after_read.sp  study deck, read after read in one pair
*=============================================================================

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../cells/rf_pair.spice

.param vdd=1.62

* 15 more columns and 160 um of wire on each RWL
.param crwl=44f

* 7 more pairs, keeper and data-out input on RBL
.param crbl=13f

.param t0=1n
.param tin=100p

Vdd vpwr 0 {vdd}

* word-line driver inputs
Vi0a in0a 0 0
Vi1a in1a 0 pwl(0 0 {t0} 0 't0+tin' {vdd})
Vi0b in0b 0 pwl(0 {vdd} {t0} {vdd} 't0+tin' 0)
Vi1b in1b 0 pwl(0 0 {t0} 0 't0+tin' {vdd})

* pair A, read from idle, no keeper
Xd0a in0a 0 0 vpwr vpwr rwl0a sky130_fd_sc_hd__buf_1
Xd1a in1a 0 0 vpwr vpwr rwl1a sky130_fd_sc_hd__buf_1
C0a rwl0a 0 {crwl}
C1a rwl1a 0 {crwl}
Xa wbla wbba rbla 0 0 rwl0a rwl1a vpwr 0 rf_pair
Cra rbla 0 {crbl}
Vwa wbla 0 0
Vba wbba 0 {vdd}

* pair B, read after a read of word 0, no keeper
Xd0b in0b 0 0 vpwr vpwr rwl0b sky130_fd_sc_hd__buf_1
Xd1b in1b 0 0 vpwr vpwr rwl1b sky130_fd_sc_hd__buf_1
C0b rwl0b 0 {crwl}
C1b rwl1b 0 {crwl}
Xb wblb wbbb rblb 0 0 rwl0b rwl1b vpwr 0 rf_pair
Crb rblb 0 {crbl}
Vwb wblb 0 0
Vbb wbbb 0 {vdd}

* word 0 holds 1, word 1 holds 0, RBL starts high
.ic v(xa.q0)=1.62 v(xa.qb0)=0 v(xa.q1)=0 v(xa.qb1)=1.62 v(rbla)=1.62
.ic v(xb.q0)=1.62 v(xb.qb0)=0 v(xb.q1)=0 v(xb.qb1)=1.62 v(rblb)=1.62

.control
set num_threads=1
set rndseed=1
let vh = 1.62/2
foreach load 22f 44f 88f
  alterparam crwl=$load
  foreach deg -40 125
    reset

    * Set after reset, because reset restores the deck's 27 C.
    option temp=$deg
    tran 1p 8n
    meas tran rwl_a  when v(rwl1a)=vh rise=1
    meas tran rbl_a  when v(rbla)=vh fall=1
    meas tran rwl_b  when v(rwl1b)=vh rise=1
    meas tran rbl_b  when v(rblb)=vh fall=1
    meas tran x_b    when v(xb.x)=vh rise=1
    meas tran slew1  trig v(rwl1a) val=0.162 rise=1 targ v(rwl1a) val=1.458 rise=1
    meas tran slew0  trig v(rwl0b) val=1.458 fall=1 targ v(rwl0b) val=0.162 fall=1
    let idle_ps  = (rbl_a - rwl_a)*1e12
    let after_ps = (rbl_b - rwl_b)*1e12
    let extra_ps = after_ps - idle_ps
    let x_ps     = (x_b - rwl_b)*1e12
    let rise_ps  = slew1*1e12
    let fall_ps  = slew0*1e12
    echo "RESULT crwl=$load temp=$deg"
    print idle_ps after_ps extra_ps x_ps rise_ps fall_ps
  end
end
.endc
.end
