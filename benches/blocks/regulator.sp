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

* devices of the regulator, name and pins: npn13G2 and npn13G2v C B E, thin-oxide MOS D G S B
* Every device of the regulator is sg13_hv, so the lists stay empty and only the report runs.
set npn = ( )
set npnv = ( )
set lvmos = ( )
set rating_plots = ( )

* Measure the operating point near 7 mA
echo "regulator: operating point"
op
let vreg_v = v(vreg)
let iload_ma = i(vmload)*1e3
let own_ma = -i(vreg_in)*1e3 - iload_ma
print vreg_v iload_ma own_ma

set rating_plots = ( $rating_plots $curplot )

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

* take the device ratings over every analysis of the run
set vce_max = 0
set vce_at = none
set vcev_max = 0
set vcev_at = none
set vbr_max = 0
set vbr_at = none
set lv_max = 0
set lv_at = none
foreach run $rating_plots
  setplot $run
  let k = 1
  while k < $#npn
    let kc = k + 1
    let kb = k + 2
    let ke = k + 3
    let rating = vecmax($npn[$&kc] - $npn[$&ke])
    if rating > $vce_max
      set vce_max = "$&rating"
      set vce_at = $npn[$&k]
    end
    if rating > 1.6
      echo "regulator: $npn[$&k] VCE $&rating V over 1.6 V in $run"
    end
    let rating = vecmax($npn[$&ke] - $npn[$&kb])
    if rating > $vbr_max
      set vbr_max = "$&rating"
      set vbr_at = $npn[$&k]
    end
    let k = k + 4
  end
  let k = 1
  while k < $#npnv
    let kc = k + 1
    let kb = k + 2
    let ke = k + 3
    let rating = vecmax($npnv[$&kc] - $npnv[$&ke])
    if rating > $vcev_max
      set vcev_max = "$&rating"
      set vcev_at = $npnv[$&k]
    end
    if rating > 2.2
      echo "regulator: $npnv[$&k] VCE $&rating V over 2.2 V in $run"
    end
    let rating = vecmax($npnv[$&ke] - $npnv[$&kb])
    if rating > $vbr_max
      set vbr_max = "$&rating"
      set vbr_at = $npnv[$&k]
    end
    let k = k + 4
  end
  let k = 1
  while k < $#lvmos
    let kd = k + 1
    let kg = k + 2
    let ks = k + 3
    let kb = k + 4
    let rating = vecmax(abs($lvmos[$&kd] - $lvmos[$&kg]))
    let rating = max(rating, vecmax(abs($lvmos[$&kd] - $lvmos[$&ks])))
    let rating = max(rating, vecmax(abs($lvmos[$&kd] - $lvmos[$&kb])))
    let rating = max(rating, vecmax(abs($lvmos[$&kg] - $lvmos[$&ks])))
    let rating = max(rating, vecmax(abs($lvmos[$&kg] - $lvmos[$&kb])))
    let rating = max(rating, vecmax(abs($lvmos[$&ks] - $lvmos[$&kb])))
    if rating > $lv_max
      set lv_max = "$&rating"
      set lv_at = $lvmos[$&k]
    end
    if rating > 1.6
      echo "regulator: $lvmos[$&k] $&rating V over 1.6 V in $run"
    end
    let k = k + 5
  end
end

* print the largest of each kind
if $#npn > 0
  echo vce_max_v = $vce_max
  echo "regulator: largest npn13G2 VCE at $vce_at"
else
  echo "regulator: no npn13G2 devices"
end
if $#npnv > 0
  echo vcev_max_v = $vcev_max
  echo "regulator: largest npn13G2v VCE at $vcev_at"
else
  echo "regulator: no npn13G2v devices"
end
if $#npn + $#npnv > 0
  echo vbe_rev_max_v = $vbr_max
  echo "regulator: largest reverse VBE at $vbr_at"
end
if $#lvmos > 0
  echo lv_max_v = $lv_max
  echo "regulator: largest thin-oxide pair at $lv_at"
else
  echo "regulator: no thin-oxide MOS"
end
.endc
.end
