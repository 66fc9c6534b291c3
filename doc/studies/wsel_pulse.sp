Shortest write-select pulse on the extracted array with its leaves
* wsel_pulse.sp  study deck, WSEL pulse against a write
*=============================================================================

* The run copy fills in $PDK_ROOT, $ROOT (a checkout after signoff extract of
* the four cells), $WORD and $PW (the WSEL pulse at its source, 50 % to 50 %).
* Each copy runs in a folder of its own with a .spiceinit that sets
* ngbehavior=hsa, and holds about 3.3 GB.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/build/extracted/rf16x16_array.spice
.include $ROOT/build/extracted/rf_wldrv.spice
.include $ROOT/build/extracted/rf_colend.spice
.include $ROOT/build/extracted/rf_enable.spice
.temp -40
.option klu

.param vdd=1.62
.param word=$WORD
.param pw=$PW
.param tin=100p
.csparam vdd={vdd}
.csparam word={word}

* prewrite of 0, write of 1 by the pulse, prewrite of 1, write of 0 by the pulse
.param tpre0=1n tlong=4n td1=6n tw1=8n
.param tpre1=14n td0=19n tw0=21n

Vdd vpwr 0 {vdd}

* data, the same in every column
Vd ind 0 pwl(0 0 {td1} 0 'td1+tin' {vdd} {td0} {vdd} 'td0+tin' 0)

* write select, steered to the word under test
Vw inw 0 pwl(0 0
+ {tpre0} 0 'tpre0+tin' {vdd} 'tpre0+tlong' {vdd} 'tpre0+tlong+tin' 0
+ {tw1}   0 'tw1+tin'   {vdd} 'tw1+pw'      {vdd} 'tw1+pw+tin'      0
+ {tpre1} 0 'tpre1+tin' {vdd} 'tpre1+tlong' {vdd} 'tpre1+tlong+tin' 0
+ {tw0}   0 'tw0+tin'   {vdd} 'tw0+pw'      {vdd} 'tw0+pw+tin'      0)
Ews0  inws0  0 inw 0 'word==0'
Ews1  inws1  0 inw 0 'word==1'
Ews2  inws2  0 inw 0 'word==2'
Ews3  inws3  0 inw 0 'word==3'
Ews4  inws4  0 inw 0 'word==4'
Ews5  inws5  0 inw 0 'word==5'
Ews6  inws6  0 inw 0 'word==6'
Ews7  inws7  0 inw 0 'word==7'
Ews8  inws8  0 inw 0 'word==8'
Ews9  inws9  0 inw 0 'word==9'
Ews10 inws10 0 inw 0 'word==10'
Ews11 inws11 0 inw 0 'word==11'
Ews12 inws12 0 inw 0 'word==12'
Ews13 inws13 0 inw 0 'word==13'
Ews14 inws14 0 inw 0 'word==14'
Ews15 inws15 0 inw 0 'word==15'
Vrs inrs 0 0

* one kit buf_1 on every input, 5 fF of wire on each RSEL
Xbws0  inws0  0 0 vpwr vpwr wsel0  sky130_fd_sc_hd__buf_1
Xbws1  inws1  0 0 vpwr vpwr wsel1  sky130_fd_sc_hd__buf_1
Xbws2  inws2  0 0 vpwr vpwr wsel2  sky130_fd_sc_hd__buf_1
Xbws3  inws3  0 0 vpwr vpwr wsel3  sky130_fd_sc_hd__buf_1
Xbws4  inws4  0 0 vpwr vpwr wsel4  sky130_fd_sc_hd__buf_1
Xbws5  inws5  0 0 vpwr vpwr wsel5  sky130_fd_sc_hd__buf_1
Xbws6  inws6  0 0 vpwr vpwr wsel6  sky130_fd_sc_hd__buf_1
Xbws7  inws7  0 0 vpwr vpwr wsel7  sky130_fd_sc_hd__buf_1
Xbws8  inws8  0 0 vpwr vpwr wsel8  sky130_fd_sc_hd__buf_1
Xbws9  inws9  0 0 vpwr vpwr wsel9  sky130_fd_sc_hd__buf_1
Xbws10 inws10 0 0 vpwr vpwr wsel10 sky130_fd_sc_hd__buf_1
Xbws11 inws11 0 0 vpwr vpwr wsel11 sky130_fd_sc_hd__buf_1
Xbws12 inws12 0 0 vpwr vpwr wsel12 sky130_fd_sc_hd__buf_1
Xbws13 inws13 0 0 vpwr vpwr wsel13 sky130_fd_sc_hd__buf_1
Xbws14 inws14 0 0 vpwr vpwr wsel14 sky130_fd_sc_hd__buf_1
Xbws15 inws15 0 0 vpwr vpwr wsel15 sky130_fd_sc_hd__buf_1
Xbrs0  inrs 0 0 vpwr vpwr rsel0  sky130_fd_sc_hd__buf_1
Xbrs1  inrs 0 0 vpwr vpwr rsel1  sky130_fd_sc_hd__buf_1
Xbrs2  inrs 0 0 vpwr vpwr rsel2  sky130_fd_sc_hd__buf_1
Xbrs3  inrs 0 0 vpwr vpwr rsel3  sky130_fd_sc_hd__buf_1
Xbrs4  inrs 0 0 vpwr vpwr rsel4  sky130_fd_sc_hd__buf_1
Xbrs5  inrs 0 0 vpwr vpwr rsel5  sky130_fd_sc_hd__buf_1
Xbrs6  inrs 0 0 vpwr vpwr rsel6  sky130_fd_sc_hd__buf_1
Xbrs7  inrs 0 0 vpwr vpwr rsel7  sky130_fd_sc_hd__buf_1
Xbrs8  inrs 0 0 vpwr vpwr rsel8  sky130_fd_sc_hd__buf_1
Xbrs9  inrs 0 0 vpwr vpwr rsel9  sky130_fd_sc_hd__buf_1
Xbrs10 inrs 0 0 vpwr vpwr rsel10 sky130_fd_sc_hd__buf_1
Xbrs11 inrs 0 0 vpwr vpwr rsel11 sky130_fd_sc_hd__buf_1
Xbrs12 inrs 0 0 vpwr vpwr rsel12 sky130_fd_sc_hd__buf_1
Xbrs13 inrs 0 0 vpwr vpwr rsel13 sky130_fd_sc_hd__buf_1
Xbrs14 inrs 0 0 vpwr vpwr rsel14 sky130_fd_sc_hd__buf_1
Xbrs15 inrs 0 0 vpwr vpwr rsel15 sky130_fd_sc_hd__buf_1
Crs0  rsel0  0 5f
Crs1  rsel1  0 5f
Crs2  rsel2  0 5f
Crs3  rsel3  0 5f
Crs4  rsel4  0 5f
Crs5  rsel5  0 5f
Crs6  rsel6  0 5f
Crs7  rsel7  0 5f
Crs8  rsel8  0 5f
Crs9  rsel9  0 5f
Crs10 rsel10 0 5f
Crs11 rsel11 0 5f
Crs12 rsel12 0 5f
Crs13 rsel13 0 5f
Crs14 rsel14 0 5f
Crs15 rsel15 0 5f
Xbd0  ind 0 0 vpwr vpwr d0  sky130_fd_sc_hd__buf_1
Xbd1  ind 0 0 vpwr vpwr d1  sky130_fd_sc_hd__buf_1
Xbd2  ind 0 0 vpwr vpwr d2  sky130_fd_sc_hd__buf_1
Xbd3  ind 0 0 vpwr vpwr d3  sky130_fd_sc_hd__buf_1
Xbd4  ind 0 0 vpwr vpwr d4  sky130_fd_sc_hd__buf_1
Xbd5  ind 0 0 vpwr vpwr d5  sky130_fd_sc_hd__buf_1
Xbd6  ind 0 0 vpwr vpwr d6  sky130_fd_sc_hd__buf_1
Xbd7  ind 0 0 vpwr vpwr d7  sky130_fd_sc_hd__buf_1
Xbd8  ind 0 0 vpwr vpwr d8  sky130_fd_sc_hd__buf_1
Xbd9  ind 0 0 vpwr vpwr d9  sky130_fd_sc_hd__buf_1
Xbd10 ind 0 0 vpwr vpwr d10 sky130_fd_sc_hd__buf_1
Xbd11 ind 0 0 vpwr vpwr d11 sky130_fd_sc_hd__buf_1
Xbd12 ind 0 0 vpwr vpwr d12 sky130_fd_sc_hd__buf_1
Xbd13 ind 0 0 vpwr vpwr d13 sky130_fd_sc_hd__buf_1
Xbd14 ind 0 0 vpwr vpwr d14 sky130_fd_sc_hd__buf_1
Xbd15 ind 0 0 vpwr vpwr d15 sky130_fd_sc_hd__buf_1

* array with its leaves, 10 fF on each Q
Xarr wbl15 wbl14 wbl13 wbl12 wbl11 wbl10 wbl9 wbl8 wbl7 wbl6 wbl5 wbl4 wbl3 wbl2 wbl1 wbl0
+ wblb15 wblb14 wblb13 wblb12 wblb11 wblb10 wblb9 wblb8 wblb7 wblb6 wblb5 wblb4 wblb3 wblb2 wblb1 wblb0
+ rbl15 rbl14 rbl13 rbl12 rbl11 rbl10 rbl9 rbl8 rbl7 rbl6 rbl5 rbl4 rbl3 rbl2 rbl1 rbl0
+ wwl15 wwl14 wwl13 wwl12 wwl11 wwl10 wwl9 wwl8 wwl7 wwl6 wwl5 wwl4 wwl3 wwl2 wwl1 wwl0
+ rwl15 rwl14 rwl13 rwl12 rwl11 rwl10 rwl9 rwl8 rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0
+ vpwr 0 rf16x16_array
Xdrv rsel15 rsel14 rsel13 rsel12 rsel11 rsel10 rsel9 rsel8 rsel7 rsel6 rsel5 rsel4 rsel3 rsel2 rsel1 rsel0
+ wsel15 wsel14 wsel13 wsel12 wsel11 wsel10 wsel9 wsel8 wsel7 wsel6 wsel5 wsel4 wsel3 wsel2 wsel1 wsel0
+ rwl15 rwl14 rwl13 rwl12 rwl11 rwl10 rwl9 rwl8 rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0
+ wwl15 wwl14 wwl13 wwl12 wwl11 wwl10 wwl9 wwl8 wwl7 wwl6 wwl5 wwl4 wwl3 wwl2 wwl1 wwl0
+ vpwr 0 rf_wldrv
Xen rsel15 rsel14 rsel13 rsel12 rsel11 rsel10 rsel9 rsel8 rsel7 rsel6 rsel5 rsel4 rsel3 rsel2 rsel1 rsel0 any anyb vpwr 0 rf_enable
Xcol0  d0  wbl0  wblb0  rbl0  q0  any anyb vpwr 0 rf_colend
Xcol1  d1  wbl1  wblb1  rbl1  q1  any anyb vpwr 0 rf_colend
Xcol2  d2  wbl2  wblb2  rbl2  q2  any anyb vpwr 0 rf_colend
Xcol3  d3  wbl3  wblb3  rbl3  q3  any anyb vpwr 0 rf_colend
Xcol4  d4  wbl4  wblb4  rbl4  q4  any anyb vpwr 0 rf_colend
Xcol5  d5  wbl5  wblb5  rbl5  q5  any anyb vpwr 0 rf_colend
Xcol6  d6  wbl6  wblb6  rbl6  q6  any anyb vpwr 0 rf_colend
Xcol7  d7  wbl7  wblb7  rbl7  q7  any anyb vpwr 0 rf_colend
Xcol8  d8  wbl8  wblb8  rbl8  q8  any anyb vpwr 0 rf_colend
Xcol9  d9  wbl9  wblb9  rbl9  q9  any anyb vpwr 0 rf_colend
Xcol10 d10 wbl10 wblb10 rbl10 q10 any anyb vpwr 0 rf_colend
Xcol11 d11 wbl11 wblb11 rbl11 q11 any anyb vpwr 0 rf_colend
Xcol12 d12 wbl12 wblb12 rbl12 q12 any anyb vpwr 0 rf_colend
Xcol13 d13 wbl13 wblb13 rbl13 q13 any anyb vpwr 0 rf_colend
Xcol14 d14 wbl14 wblb14 rbl14 q14 any anyb vpwr 0 rf_colend
Xcol15 d15 wbl15 wblb15 rbl15 q15 any anyb vpwr 0 rf_colend
Cq0  q0  0 10f
Cq1  q1  0 10f
Cq2  q2  0 10f
Cq3  q3  0 10f
Cq4  q4  0 10f
Cq5  q5  0 10f
Cq6  q6  0 10f
Cq7  q7  0 10f
Cq8  q8  0 10f
Cq9  q9  0 10f
Cq10 q10 0 10f
Cq11 q11 0 10f
Cq12 q12 0 10f
Cq13 q13 0 10f
Cq14 q14 0 10f
Cq15 q15 0 10f

.control
set num_threads=1
set rndseed=1
tran 10p 27n

let vh = vdd/2
let row = floor(word/2)
let side = word - 2*row
set w = "$&word"
set r = "$&row"
set s = "$&side"

* pulse at the driver column's pin, and the word line's peak
meas tran wsel_width1 trig v(wsel{$w}) val=vh rise=2 targ v(wsel{$w}) val=vh fall=2
meas tran wsel_width0 trig v(wsel{$w}) val=vh rise=4 targ v(wsel{$w}) val=vh fall=4
meas tran wwl_delay1 trig v(wsel{$w}) val=vh rise=2 targ v(wwl{$w}) val=vh rise=2
meas tran wwl_delay0 trig v(wsel{$w}) val=vh rise=4 targ v(wwl{$w}) val=vh rise=4
meas tran wwl_peak1 max v(wwl{$w}) from=8n to=13.5n
meas tran wwl_peak0 max v(wwl{$w}) from=21n to=26.5n

* The probe times and peak windows are fixed, so PW must stay below 3 ns.

* storage node of every column after each prewrite and each pulse; gt and lt
* stand for the comparisons, because > in a control line redirects the output
let pre0_max = 0
let pre1_min = vdd
let one_min = vdd
let zero_max = 0
let written1 = 0
let written0 = 0
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran qa find v(xarr.xr{$r}c{$c}_q{$s}) at=5.9n
  meas tran qb find v(xarr.xr{$r}c{$c}_q{$s}) at=13.5n
  meas tran qc find v(xarr.xr{$r}c{$c}_q{$s}) at=18.9n
  meas tran qd find v(xarr.xr{$r}c{$c}_q{$s}) at=26.5n
  let pre0_max = (pre0_max + qa + abs(pre0_max - qa))/2
  let one_min = (one_min + qb - abs(one_min - qb))/2
  let pre1_min = (pre1_min + qc - abs(pre1_min - qc))/2
  let zero_max = (zero_max + qd + abs(zero_max - qd))/2
  let written1 = written1 + (qb gt vh)
  let written0 = written0 + (qd lt vh)
end
echo "word = $w"
print wsel_width1 wsel_width0 wwl_delay1 wwl_delay0 wwl_peak1 wwl_peak0
print pre0_max pre1_min one_min zero_max written1 written0
.endc
.end
