Second review case 2, back-to-back writes to one pair
* review2_write_after_write.sp  study deck, write after write in one pair
*=============================================================================

* The run copy fills in $CORNER, $VDD and $DEGC with ff 1.98 -40 or ss 1.62 125.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice $CORNER
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../cells/rf_pair.spice
.temp $DEGC

.param vdd=$VDD

* 15 more columns and 160 um of wire on each WWL
.param cwwl=36f

* 7 more pairs and the column wire on each bit line
.param cwbl=8f

.param t0=1n
.param tin=100p
.param shift=0

Vdd vpwr 0 {vdd}

* second edge: D to 1, WSEL from word 0 to word 1
Vd   ind  0 pwl(0 0 {t0} 0 't0+tin' {vdd})
Vdb  indb 0 pwl(0 {vdd} {t0} {vdd} 't0+tin' 0)
Vw0  inw0 0 pwl(0 {vdd} 't0+shift' {vdd} 't0+shift+tin' 0)
Vw1  inw1 0 pwl(0 0 {t0} 0 't0+tin' {vdd})

* write data drivers
Xdd  ind  0 0 vpwr vpwr wbl  sky130_fd_sc_hd__buf_2
Xddb indb 0 0 vpwr vpwr wblb sky130_fd_sc_hd__buf_2
Cbl  wbl  0 {cwbl}
Cblb wblb 0 {cwbl}

* write word-line drivers
Xdw0 inw0 0 0 vpwr vpwr wwl0 sky130_fd_sc_hd__buf_1
Xdw1 inw1 0 0 vpwr vpwr wwl1 sky130_fd_sc_hd__buf_1
Cw0  wwl0 0 {cwwl}
Cw1  wwl1 0 {cwwl}

* pair, word 0 just written with 0, word 1 holds 0
X1 wbl wblb rbl wwl0 wwl1 0 0 vpwr 0 rf_pair
Crbl rbl 0 13f
.ic v(x1.q0)=0 v(x1.q1)=0

.control
set num_threads=1
set rndseed=1
let vh = $VDD/2

* same-edge launch
tran 1p 4n
meas tran tbl  when v(wblb)=vh fall=1
meas tran tbl1 when v(wbl)=vh rise=1
meas tran tw0  when v(wwl0)=vh fall=1
meas tran tw1  when v(wwl1)=vh rise=1
meas tran q1end find v(x1.q1) at=3.9n
meas tran q0end find v(x1.q0) at=3.9n
let natural_ps = (tw0 - tbl)*1e12
let wbl_ps = (tbl1 - tbl)*1e12
let wwl1_ps = (tw1 - tbl)*1e12
echo "RESULT natural"
print natural_ps wbl_ps wwl1_ps q0end q1end
set natural = "$&natural_ps"

* overlap from 0 to 500 ps in steps of 10 ps
echo "RESULT sweep overlap_ps q0_end_v"
set step = 0
set found = 0
set lo = 0
set hi = 500
repeat 51
  let target = $step*10
  let offset = (target - $natural)*1e-12
  set tgt = "$&target"
  alterparam shift = $&offset
  reset
  tran 1p 4n
  meas tran tbl when v(wblb)=vh fall=1
  meas tran tw0 when v(wwl0)=vh fall=1
  meas tran q0end find v(x1.q0) at=3.9n
  let overlap_ps = (tw0 - tbl)*1e12
  echo "RESULT $&overlap_ps $&q0end"
  if $found = 0
    if q0end > vh
      set hi = $tgt
      set found = 1
    else
      set lo = $tgt
    end
  end
  let next = $step + 1
  set step = "$&next"
end

* bisection between the last pass and the first flip, 6 steps
echo "RESULT bisection overlap_ps q0_end_v"
repeat 6
  let mid = ($lo + $hi)/2
  let offset = (mid - $natural)*1e-12
  set half = "$&mid"
  alterparam shift = $&offset
  reset
  tran 1p 4n
  meas tran tbl when v(wblb)=vh fall=1
  meas tran tw0 when v(wwl0)=vh fall=1
  meas tran q0end find v(x1.q0) at=3.9n
  let overlap_ps = (tw0 - tbl)*1e12
  echo "RESULT $&overlap_ps $&q0end"
  if q0end > vh
    set hi = $half
  else
    set lo = $half
  end
end

* same-edge launch at half and double word-line load
echo "RESULT load cwwl natural_ps q0_end_v"
alterparam shift = 0
foreach load 18f 72f
  alterparam cwwl = $load
  reset
  tran 1p 4n
  meas tran tbl when v(wblb)=vh fall=1
  meas tran tw0 when v(wwl0)=vh fall=1
  meas tran q0end find v(x1.q0) at=3.9n
  let overlap_ps = (tw0 - tbl)*1e12
  echo "RESULT $load $&overlap_ps $&q0end"
end
.endc
.end
