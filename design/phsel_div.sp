phase selector in the chain, the pointer moved by kit flip-flops
.param fin=2e9 vid=0.2 settle=40n periods=22 mc=1
.csparam fin={fin}
.csparam settle={settle}
.csparam periods={periods}
.csparam modulus={4+mc}
.csparam supply={vdd}
.include $ROOT/design/phsel_chain.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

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

* power-down through a kit inverter, high for the first 3 ns, because the operating point can
* leave the pointer in any state
vpdin pdin 0 pwl(0 0 3n 0 3.2n {vdd})
xpddriver pdin 0 0 bench bench pd sky130_fd_sc_hd__inv_2

* modulus control through a kit inverter
vmcin mcin 0 {vdd*(1-mc)}
xmcdriver mcin 0 0 bench bench mc sky130_fd_sc_hd__inv_1

xdut vdd 0 vsel inp inn ibias pd mc request0 request1 request2 request3 ready clk out phsel_chain
cload out 0 20f

* pointer, positive-edge kit flip-flops on the converter's logic clock
* Bit 0 is held inverted (s0), so reset selects phase 0. The request lines are a second copy of
* the pointer, so each drives only its selector gate.
xpointer0 clk next0b ready 0 0 vdd vdd s0 sky130_fd_sc_hd__dfrtp_1
xpointer1 clk next1 ready 0 0 vdd vdd r1 sky130_fd_sc_hd__dfrtp_1
xpointer2 clk next2 ready 0 0 vdd vdd r2 sky130_fd_sc_hd__dfrtp_1
xpointer3 clk next3 ready 0 0 vdd vdd r3 sky130_fd_sc_hd__dfrtp_1
xrequest0 clk next0b ready 0 0 vdd vdd request0 sky130_fd_sc_hd__dfrtp_1
xrequest1 clk next1 ready 0 0 vdd vdd request1 sky130_fd_sc_hd__dfrtp_1
xrequest2 clk next2 ready 0 0 vdd vdd request2 sky130_fd_sc_hd__dfrtp_1
xrequest3 clk next3 ready 0 0 vdd vdd request3 sky130_fd_sc_hd__dfrtp_1

* newest line, lead(j) = r(j) and not r(j+1)
xlead0 s0 r1 0 0 vdd vdd lead0 sky130_fd_sc_hd__nor2_1
xlead1 r2 r1 0 0 vdd vdd lead1 sky130_fd_sc_hd__and2b_1
xlead2 r3 r2 0 0 vdd vdd lead2 sky130_fd_sc_hd__and2b_1
xlead3 r3 s0 0 0 vdd vdd lead3 sky130_fd_sc_hd__and2_1

* next(j) = lead(j) or (mc and lead(j-1))
xnext0 mc lead3 lead0 0 0 vdd vdd next0b sky130_fd_sc_hd__a21oi_1
xnext1 mc lead0 lead1 0 0 vdd vdd next1 sky130_fd_sc_hd__a21o_1
xnext2 mc lead1 lead2 0 0 vdd vdd next2 sky130_fd_sc_hd__a21o_1
xnext3 mc lead2 lead3 0 0 vdd vdd next3 sky130_fd_sc_hd__a21o_1

* seeded noise, as in the division bench
inoiseinput xdut.xinbuf.firstp xdut.xinbuf.firstn dc 0 trrandom(2 40p 0 0.99u 0)
inoise13 xdut.i1 xdut.i3 dc 0 trrandom(2 40p 0 0.79u 0)
inoise24 xdut.i2 xdut.i4 dc 0 trrandom(2 40p 0 0.79u 0)
inoisemaster xdut.mp xdut.mn dc 0 trrandom(2 40p 0 0.52u 0)
inoiseslave xdut.op xdut.on dc 0 trrandom(2 40p 0 0.52u 0)

.control
set num_threads=1
option numdgt=7
let tstop = settle + (periods + 1.5) * modulus / fin
save v(out) v(xdut.op) v(xdut.on) v(xdut.mp) v(xdut.mn) v(xdut.selp) v(xdut.seln) v(xdut.xphsel.reference) v(request0) v(request1) v(request2) v(request3) i(vsel) i(vdd)
tran 1p $&tstop 0 5p

* periods after settling, judged against the commanded modulus
let level = supply / 2
let worst = 0
let deviation = 0
let highsum = 0
let missing = 0
let k = 1
let last = -1
meas tran last when v(out)=$&level rise=1 from=$&settle
let firstrise = last
while k <= periods
  let rise = -1
  let fall = -1
  let after = last + 10p
  meas tran rise when v(out)=$&level rise=1 from=$&after
  meas tran fall when v(out)=$&level fall=1 from=$&after
  if rise < 0 | fall < 0 | last < 0
    let missing = missing + 1
  end
  let ratio = (rise - last) * fin
  let highsum = highsum + (fall - last) / (rise - last)
  if abs(ratio - modulus) > abs(deviation)
    let deviation = ratio - modulus
  end
  let last = rise
  let k = k + 1
end
let ratio = modulus + deviation
let duty_pct = 100 * highsum / periods
echo "missing_edges = $&missing"
echo "ratio = $&ratio"
echo "duty_pct = $&duty_pct"
meas tran selector_current avg i(vsel) from=$&firstrise to=$&last
meas tran chain_current avg i(vdd) from=$&firstrise to=$&last
let idd_phsel_ma = -1000 * selector_current
let idd_ma = -1000 * (selector_current + chain_current)
echo "idd_phsel_ma = $&idd_phsel_ma"
echo "idd_ma = $&idd_ma"

* request margin, from each crossing of a request line through the reference toward requesting
* its phase, to the next rising edge of that phase. A line that stops requesting may be taken one
* output period late, which the selector allows, so those crossings are not counted.
let margin = 1
let crossings = 0
let j = 0
while j < 4
  let n = 1
  while n < 40
    let crossing = -1
    let edge = -1
    if j = 0
      meas tran crossing when v(request0)=v(xdut.xphsel.reference) fall=$&n from=$&settle
    end
    if j = 1
      meas tran crossing when v(request1)=v(xdut.xphsel.reference) rise=$&n from=$&settle
    end
    if j = 2
      meas tran crossing when v(request2)=v(xdut.xphsel.reference) rise=$&n from=$&settle
    end
    if j = 3
      meas tran crossing when v(request3)=v(xdut.xphsel.reference) rise=$&n from=$&settle
    end
    if crossing < 0
      break
    end
    if j = 0
      meas tran edge when v(xdut.op)=v(xdut.on) rise=1 from=$&crossing
    end
    if j = 1
      meas tran edge when v(xdut.mp)=v(xdut.mn) rise=1 from=$&crossing
    end
    if j = 2
      meas tran edge when v(xdut.on)=v(xdut.op) rise=1 from=$&crossing
    end
    if j = 3
      meas tran edge when v(xdut.mn)=v(xdut.mp) rise=1 from=$&crossing
    end
    if edge > 0 & edge - crossing < margin
      let margin = edge - crossing
    end
    let crossings = crossings + 1
    let n = n + 1
  end
  let j = j + 1
end
echo "request_crossings = $&crossings"
if crossings > 0
  let request_margin_ps = 1e12 * margin
  echo "request_margin_ps = $&request_margin_ps"
end

set wr_singlescale
set wr_vecnames
wrdata div.txt v(out) v(xdut.op) v(xdut.on) v(xdut.mp) v(xdut.mn) v(xdut.selp) v(xdut.seln) v(xdut.xphsel.reference) v(request0) v(request1) v(request2) v(request3)
.endc
.end
