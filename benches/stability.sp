* stability.sp          ripple and ringing of the CTAT loop of ref3tap

* ------------------------------------------------------------------------------
* Supply and cell
* ------------------------------------------------------------------------------

.param vdd=3.3
* The ramp opens with a step to 0.3 V in 1 ns, below the threshold of every
* device, because at 125 C ngspice crawls while the supply is under 0.3 V:
* the first 10 us of the start-up bench took 248 s with a 50 mV opening step
* and 45 s with this one on the extraction at tt. At 200 us the supply
* steps down by 0.1 V in 0.1 us, and the run goes on to 300 us.
Vsupply vdd 0 pwl(0 0 1n 0.3 10u {vdd} 200u {vdd} 200.1u {vdd - 0.1})
Xdut    vdd 0 vref_0p2 vref_1p0 vref_2p0 ref3tap

* KLU solves the large extracted netlist several times faster than Sparse.
* Three spice3 gmin steps where Newton fails, because the dynamic gmin
* stepping can overflow a power in the kit's resistor body.
* 1 TOhm from every net to ground keeps each power-up on its branch: with
* 10 TOhm or 1 POhm, runs of the upset bench at sf, -40 C stopped with a
* time step too small or ran off to hundreds of kilovolts on the resistor
* bodies, and with 1 TOhm 75 power-up runs on the extraction did neither.
* Its leakage from the nodes of the ladder moves the taps by about 0.15 %
* (3 mV on vref_2p0 at tt) and raises the line figure from 0.056 to
* 0.130 %/V at tt, a bias against the design.
.option klu gminsteps=3 rshunt=1e12

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* Every net starts at 0 V with the supply (uic), so no operating point is
* solved, whose Newton steps overflowed the resistor body at sf and -40 C.
*
* r2t carries VGS6 and swings by hundreds of millivolts where the loop through
* M6 and M8 oscillates; r2t_pp_mv is its peak-to-peak from 150 us to 200 us.
* A loop that does not oscillate may still ring: without C2 the extraction
* at tt, -40 C, 5.5 V answered the 0.1 V step with 12.3 mV on r2t that
* crossed its final value 20 times, and with C2 with 3.3 mV and no crossing.
* r2t_ring counts the crossings after the step, from one excursion to the
* next, of excursions larger than 5 % of the largest; the final value is the
* mean from 280 us to 300 us. A second-order loop with 45 degrees of phase
* margin gives two. r2t_step_mv is the largest excursion. Taps out of order
* at the end print every figure as failed, as in the dcop bench.
*
* A run that ends with any probed net more than 0.1 V outside the rails has
* left the physical solution: the kit's resistor body admits such states
* (r2t at -0.93 V, vref_1p0 at 2.75 V on a 5.5 V supply), and no net of this
* circuit can lie there. The power-up is then run again, four runs at most:
* each run after the first halves the largest step, and the second also
* cuts reltol from 1e-3 to 1e-4, so that each new run takes another, more
* accurate path; attempts prints how many were
* needed.

.control

* One thread a run, because sign-off runs several decks at once.
set num_threads=1
set nets = ( vref_0p2 vref_1p0 vref_2p0 xdut.pb xdut.pbc xdut.pc xdut.pcc xdut.ng xdut.ngc xdut.r1t xdut.r2t xdut.n6 xdut.z )
let attempts = 0
let physical = 0
let largest  = 0.5u
let outside  = 0
let probe    = 0
let last     = 0
let vsup     = 0
let ring     = 0
let side     = 0
let sample   = 0
let peak     = 0
while attempts < 4 & physical = 0
  tran 0.5u 300u 0 $&largest uic
  let attempts = attempts + 1
  let last     = length(time) - 1
  let vsup     = v(vdd)[last]
  let outside  = 0
  foreach net $nets
    let probe = 1e9
    let probe = v($net)[last]
    if probe < -0.1 | probe > vsup + 0.1
      let outside = outside + 1
    end
  end
  if outside = 0
    let physical = 1
  else
    echo "stability: attempt $&attempts ended outside the rails on $&outside nets"
    let largest = largest / 2
    if attempts = 1
      option reltol=1e-4
    end
  end
end
echo "attempts = $&attempts"

meas tran r2t_high max v(xdut.r2t) from=150u to=200u
meas tran r2t_low min v(xdut.r2t) from=150u to=200u
meas tran mid_high max v(vref_1p0) from=150u to=200u
meas tran mid_low min v(vref_1p0) from=150u to=200u
let vlow  = v(vref_0p2)[last]
let vmid  = v(vref_1p0)[last]
let vtop  = v(vref_2p0)[last]
let alive = physical
if vmid < 0.5
  let alive = 0
end
if vlow < 0
  let alive = 0
end
if vlow > vmid
  let alive = 0
end
if vmid > vtop
  let alive = 0
end
if vtop > vsup
  let alive = 0
end

* ringing after the step
meas tran r2t_final avg v(xdut.r2t) from=280u to=300u
let excursion = (v(xdut.r2t) - r2t_final) * (time gt 200.1u)
let peak      = vecmax(abs(excursion))
let sample    = 0
while sample < length(time)
  if abs(excursion[sample]) > 0.05 * peak
    if excursion[sample] > 0
      if side < 0
        let ring = ring + 1
      end
      let side = 1
    else
      if side > 0
        let ring = ring + 1
      end
      let side = -1
    end
  end
  let sample = sample + 1
end

if alive > 0
  let r2t_pp_mv   = (r2t_high - r2t_low) * 1000
  let v1p0_pp_mv  = (mid_high - mid_low) * 1000
  let r2t_step_mv = peak * 1000
  echo "r2t_pp_mv = $&r2t_pp_mv"
  echo "v1p0_pp_mv = $&v1p0_pp_mv"
  echo "r2t_ring = $&ring"
  echo "r2t_step_mv = $&r2t_step_mv"
else
  echo "r2t_pp_mv = failed"
  echo "v1p0_pp_mv = failed"
  echo "r2t_ring = failed"
  echo "r2t_step_mv = failed"
end
.endc

.end
