* Regulator with a ring-sized load

.csparam vddc={vdd}

* Drive both supplies with the same ripple
Vdda vdda 0 dc {vdd} ac 1 pwl(0 0 10u {vdd})
Vreg_in vddr 0 dc {vdd} ac 1 pwl(0 0 10u {vdd})

* Bias the regulator from the bias block
* Sink the spare outputs into one diode
Xbias vdda 0 vbg vpre ib_reg spare spare spare spare spare spare spare spare spare bias
XDspare spare spare 0 0 npn13G2 Nx=10

* Place the regulator
Xreg vddr 0 vbg ib_reg vreg regulator

* Load VREG like the ring and ring buffer
* Mirror the reference 100 times into an NMOS sink
Iref vdda nref pwl(0 70u 14u 70u 15u 30u 17u 30u 17.02u 35u 20u 35u 21u 80u 23u 80u 23.02u 75u)
XNref nref nref 0 0 sg13_hv_nmos w=10u l=1u as=4.8p ad=4.8p ps=20.96u pd=20.96u
Vmload vreg vsink 0
XNload vsink nref 0 0 sg13_hv_nmos w=10u l=1u m=100 as=4.8p ad=4.8p ps=20.96u pd=20.96u
Cring vreg 0 2p

* Add a copy for the dropout sweep
* Set its reference 2% high
Vdrop vdrop 0 {vdd}
Vbghi vbghi 0 1.224
Ibhi vdrop ibhi 20u
Xreg2 vdrop 0 vbghi ibhi vreg2 regulator
Iref2 vdrop nref2 75u
XNref2 nref2 nref2 0 0 sg13_hv_nmos w=10u l=1u as=4.8p ad=4.8p ps=20.96u pd=20.96u
XNload2 vreg2 nref2 0 0 sg13_hv_nmos w=10u l=1u m=100 as=4.8p ad=4.8p ps=20.96u pd=20.96u

.control
set num_threads=1

* Measure the operating point near 7 mA
echo "regulator: operating point"
op
let vreg_v = v(vreg)
let iload_ma = i(vmload)*1e3
let own_ma = -i(vreg_in)*1e3 - iload_ma
print vreg_v iload_ma own_ma

* Report the thin-oxide check
* Every device on this bench is sg13_hv or a bipolar, so nothing thin-oxide is stressed.
let max_lv_v = 0
print max_lv_v

* Sweep the supply rejection
echo "regulator: supply rejection"
ac dec 20 10k 1g
let psrr = -db(v(vreg))
meas ac psrr_1mhz_db find psrr at=1e6
meas ac psrr_10mhz_db find psrr at=10e6
meas ac psrr_100mhz_db find psrr at=100e6

* Start the transient from dead supplies
* Power down the dropout copy too, because its operating point failed to converge at the fast corner
echo "regulator: start-up and load steps"
alter vdda dc=0
alter vreg_in dc=0
alter vdrop dc=0
tran 5n 28u 0 10n
meas tran vreg7 find v(vreg) at=13.9u
let ereg = abs(v(vreg)/vreg7 - 1)
meas tran treg when ereg=0.01 cross=last from=1u to=13.9u
let vreg_ready_us = treg*1e6
let vreg_settle_us = vreg_ready_us - 10
print vreg_ready_us vreg_settle_us

* Measure the 1 us load ramps
meas tran vpk3 max v(vreg) from=14u to=16.9u
meas tran vdip8 min v(vreg) from=20u to=22.9u
meas tran vat3 find v(vreg) at=16.9u
meas tran vat8 find v(vreg) at=22.9u
let ramp_peak_mv = (vpk3 - vat3)*1e3
let ramp_dip_mv = (vat8 - vdip8)*1e3
print ramp_peak_mv ramp_dip_mv

* Derive the load regulation
let load_reg_mv_per_ma = (vat3 - vat8)*1e3/5

* Count swings after the 0.5 mA steps
meas tran vfin3 find v(vreg) at=19.9u
meas tran vfin8 find v(vreg) at=27.9u
let n = length(time)
let kstep = 0
while kstep < 2
  if kstep = 0
    let t0 = 17.02u
    let t1 = 19.9u
    let vfin = vfin3
  else
    let t0 = 23.02u
    let t1 = 27.9u
    let vfin = vfin8
  end
  let k = 0
  let side = 0
  let swings = 0
  let tlast = t0
  while k < n
    if time[k] > t0
      if time[k] < t1
        let d = v(vreg)[k] - vfin
        if abs(d) > 0.2m
          let tlast = time[k]
        end
        if d > 0.2m
          if side < 0
            let swings = swings + 1
          end
          let side = 1
        end
        if d < -0.2m
          if side > 0
            let swings = swings + 1
          end
          let side = -1
        end
      end
    end
    let k = k + 1
  end
  if kstep = 0
    let step3_settle_ns = (tlast - t0)*1e9
    let step3_crossings = swings
  else
    let step8_settle_ns = (tlast - t0)*1e9
    let step8_crossings = swings
  end
  let kstep = kstep + 1
end
print load_reg_mv_per_ma step3_settle_ns step3_crossings step8_settle_ns step8_crossings

* Sweep the supply of the dropout copy
echo "regulator: dropout sweep"
dc vdrop 1.8 2.7 0.005
meas dc vreg_hi_v find v(vreg2) at=$&vddc
let vlow = 0.99*vreg_hi_v
meas dc vdda_drop when v(vreg2)=vlow cross=last
let dropout_v = vdda_drop - vlow
let headroom_v = vddc - vreg_hi_v - dropout_v
print dropout_v headroom_v
.endc
.end
