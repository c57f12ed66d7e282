* psrr.sp          supply rejection of the ref3tap taps

* ------------------------------------------------------------------------------
* Supply and cell
* ------------------------------------------------------------------------------

.param vdd=3.3
Vsupply vdd 0 dc {vdd} ac 1
Xdut    vdd 0 vref_0p2 vref_1p0 vref_2p0 ref3tap

* Same start as the dcop bench.
.nodeset v(vref_2p0)=2 v(vref_1p0)=1 v(vref_0p2)=0.2
.nodeset v(xdut.pb)={vdd - 1.15} v(xdut.pbc)={vdd - 1.3} v(xdut.pc)={vdd - 1.2} v(xdut.pcc)={vdd - 1.4}
.nodeset v(xdut.ng)=0.62 v(xdut.ngc)=0.87 v(xdut.r1t)=0.054 v(xdut.r2t)=0.63 v(xdut.n6)=1.68
.nodeset v(xdut.x3)=0.15 v(xdut.x4)=0.2 v(xdut.z)={min(vdd, 2.9)}
.nodeset v(xdut.x8)={min(vdd, 2.9) - 1.3} v(xdut.y4)={min(vdd, 2.9) - 1.3}
* KLU solves the large extracted netlists several times faster than Sparse.
* Three spice3 gmin steps where Newton fails, because the dynamic gmin
* stepping can overflow a power in the kit's resistor body.
* 1 POhm from every net to ground keeps the matrix from going singular
* where a resistor body's inner nodes float; without a shunt a Newton step
* overflowed the body at ss_rhigh on the extraction. 1 TOhm, which the
* power-up benches take, moved vref_1p0 by 1.4 mV at tt by its leakage from
* the many nodes of the ladder; 1 POhm moves it by microvolts.
.option klu gminsteps=3 rshunt=1e15

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* psrr_1k_db is 20 log10(|v(vref_1p0)| / |v(vdd)|) at 1 kHz with 1 V of AC on
* the supply, and psrr_1k_0p2_db and psrr_1k_2p0_db the same for the other
* taps. The operating point is checked as in the dcop bench, and where
* it fails a second one starts from a transient power-up. The AC analysis
* solves its own operating point with the same options from the same start,
* so it lands on the point that was checked. A point that fails twice prints
* every figure as failed.

.control

* One thread a run, because sign-off runs several decks at once.
set num_threads=1

let attempt = 0
let alive   = 0
while attempt < 2
  if attempt = 1
    optran 0 0 0 1u 200u 20u
  end
  op
  let vlow   = v(vref_0p2)
  let vmid   = v(vref_1p0)
  let vtop   = v(vref_2p0)
  let vsup   = v(vdd)
  let inside = vsup + 0.1
  let alive  = 0
  if vmid >= 0.5 & vlow >= 0 & vlow <= vmid & vmid <= vtop & vtop <= vsup
    if abs(vmid / (0.5 * vtop) - 1) <= 0.05 & abs(vlow / (0.1 * vtop) - 1) <= 0.05
      if v(xdut.pb) >= -0.1 & v(xdut.pb) <= inside & v(xdut.ng) >= -0.1 & v(xdut.ng) <= inside
        if v(xdut.pc) >= -0.1 & v(xdut.pc) <= inside & v(xdut.n6) >= -0.1 & v(xdut.n6) <= inside
          if v(xdut.pbc) >= -0.1 & v(xdut.pbc) <= inside & v(xdut.pcc) >= -0.1 & v(xdut.pcc) <= inside
            if v(xdut.ngc) >= -0.1 & v(xdut.ngc) <= inside & v(xdut.z) >= -0.1 & v(xdut.z) <= inside
              if v(xdut.r1t) >= -0.1 & v(xdut.r2t) >= -0.1 & -i(Vsupply) > 0
                let alive = 1
              end
            end
          end
        end
      end
    end
  end
  if alive > 0
    break
  end
  let attempt = attempt + 1
end

* ------------------------------------------------------------------------------
* Rejection
* ------------------------------------------------------------------------------

if alive > 0
  ac dec 10 10 1meg
  let gain_mid = vdb(vref_1p0) - vdb(vdd)
  let gain_low = vdb(vref_0p2) - vdb(vdd)
  let gain_top = vdb(vref_2p0) - vdb(vdd)
  meas ac mid_1k find gain_mid at=1k
  meas ac mid_100 find gain_mid at=100
  meas ac mid_10k find gain_mid at=10k
  meas ac low_1k find gain_low at=1k
  meas ac top_1k find gain_top at=1k
  echo "psrr_1k_db = $&mid_1k"
  echo "psrr_100_db = $&mid_100"
  echo "psrr_10k_db = $&mid_10k"
  echo "psrr_1k_0p2_db = $&low_1k"
  echo "psrr_1k_2p0_db = $&top_1k"
else
  echo "psrr_1k_db = failed"
  echo "psrr_100_db = failed"
  echo "psrr_10k_db = failed"
  echo "psrr_1k_0p2_db = failed"
  echo "psrr_1k_2p0_db = failed"
end
.endc

.end
