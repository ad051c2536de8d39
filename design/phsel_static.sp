phase selector, the sixteen flip-flop patterns held in turn
.param fin=2e9 vid=0.2 settle=30n
.include $ROOT/design/phsel_chain.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* each pattern is held for five output periods, and bit j of the slot number is flip-flop j
.param slot={20/fin}
.csparam fin={fin}
.csparam settle={settle}
.csparam slot={slot}
.csparam supply={vdd}

* supplies
vdd vdd 0 {vdd}
vsel vsel 0 {vdd}
vbench bench 0 {vdd}
ibias bench ibias 100u

* input, two antiphase sines each through 50 ohm
vsourcep sourcep 0 dc 0 sin(0 {vid/4} {fin})
vsourcen sourcen 0 dc 0 sin(0 {-vid/4} {fin})
rsourcep sourcep inp 50
rsourcen sourcen inn 50
inoisesourcep sourcep inp dc 0 trrandom(2 40p 0 2.04u 0)
inoisesourcen sourcen inn dc 0 trrandom(2 40p 0 2.04u 0)

* power-down held low through a kit inverter
vpdin pdin 0 {vdd}
xpddriver pdin 0 0 bench bench pd sky130_fd_sc_hd__inv_2

* request lines from kit inverters, a binary count of the slots
* request0 is the inverse of flip-flop 0, so its inverter input carries bit 0 itself
vbit0 bit0 0 pulse(0 {vdd} {settle+slot} 200p 200p {slot-200p} {2*slot})
vbit1 bit1 0 pulse({vdd} 0 {settle+2*slot} 200p 200p {2*slot-200p} {4*slot})
vbit2 bit2 0 pulse({vdd} 0 {settle+4*slot} 200p 200p {4*slot-200p} {8*slot})
vbit3 bit3 0 pulse({vdd} 0 {settle+8*slot} 200p 200p {8*slot-200p} {16*slot})
xdrive0 bit0 0 0 bench bench request0 sky130_fd_sc_hd__inv_1
xdrive1 bit1 0 0 bench bench request1 sky130_fd_sc_hd__inv_1
xdrive2 bit2 0 0 bench bench request2 sky130_fd_sc_hd__inv_1
xdrive3 bit3 0 0 bench bench request3 sky130_fd_sc_hd__inv_1

xdut vdd 0 vsel inp inn ibias pd 0 request0 request1 request2 request3 ready clk out phsel_chain
cload out 0 20f

* seeded noise, as in the division bench
inoiseinput xdut.xinbuf.firstp xdut.xinbuf.firstn dc 0 trrandom(2 40p 0 0.99u 0)
inoise13 xdut.i1 xdut.i3 dc 0 trrandom(2 40p 0 0.79u 0)
inoise24 xdut.i2 xdut.i4 dc 0 trrandom(2 40p 0 0.79u 0)
inoisemaster xdut.mp xdut.mn dc 0 trrandom(2 40p 0 0.52u 0)
inoiseslave xdut.op xdut.on dc 0 trrandom(2 40p 0 0.52u 0)

.control
set num_threads=1
option numdgt=7
let period = 4 / fin
let tstop = settle + 16 * slot
save v(out) v(xdut.op) v(xdut.on) v(xdut.selp) v(xdut.seln) i(vsel)
tran 1p $&tstop 0 5p

* In each slot the last two output periods are read. The delay from the rising edge of phase 0
* to the rising edge of out, in input periods, names the phase passed, against slot 0.
let expected = vector(16)
compose expected values 0 0 1 1 2 0 2 2 3 0 0 1 3 0 3 0
let level = supply / 2
let wrong = 0
let dead = 0
let worst = 0
let offset0 = 0
let s = 0
while s < 16
  let start = settle + s * slot + 3 * period
  let first = -1
  let second = -1
  let edge = -1
  meas tran first when v(out)=$&level rise=1 from=$&start
  meas tran second when v(out)=$&level rise=2 from=$&start
  let before = first - period
  meas tran edge when v(xdut.op)=v(xdut.on) rise=1 from=$&before
  let ratio = (second - first) * fin
  let offset = (first - edge) * fin
  if s = 0
    let offset0 = offset
  end
  let branch = floor(offset - offset0 + 0.5)
  let branch = branch - 4 * floor(branch / 4)
  if first < 0 | second < 0 | edge < 0 | ratio < 3.96 | ratio > 4.04
    let dead = dead + 1
  end
  if abs(ratio - 4) > worst
    let worst = abs(ratio - 4)
  end
  let want = expected[s]
  if branch <> want
    let wrong = wrong + 1
  end
  echo "pattern $&s ratio $&ratio offset_tin $&offset branch $&branch expected $&want"
  let s = s + 1
end
echo "dead_patterns = $&dead"
echo "wrong_patterns = $&wrong"
echo "worst_ratio_deviation = $&worst"
let begin = settle + 3 * period
meas tran selector_current avg i(vsel) from=$&begin to=$&tstop
let idd_phsel_ma = -1000 * selector_current
echo "idd_phsel_ma = $&idd_phsel_ma"
set wr_singlescale
set wr_vecnames
wrdata static.txt v(out) v(xdut.op) v(xdut.on) v(xdut.selp) v(xdut.seln)
.endc
.end
