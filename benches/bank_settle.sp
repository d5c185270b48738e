Bank settling: bit 3's off plates against their settled bias when the window after code 8 to 4 opens

* supply; the tank nodes swing about VDD as on the coil's centre tap
VDD vdd 0 {vdd}

* device under test, band-code drivers and wire loads as in nartune_vco
XBANK tankp tankn b0 b1 b2 b3 vdd 0 bank
XD0 b0 band0 vdd 0 sg13g2_buf_1
XD1 b1 band1 vdd 0 sg13g2_buf_1
XD2 b2 band2 vdd 0 sg13g2_buf_2
XD3 b3 band3 vdd 0 sg13g2_buf_4
CW5 b0 0 5f
CW6 b1 0 5f
CW7 b2 0 5f
CW8 b3 0 5f

* peak differential swing, set from the corner in the control section
.param swing = 1

* The search's move after a rejected first trial, code 8 to code 4 at t_move, with the tank
* running since t = 0, which is more than ten plate time constants. With settled = 1 the run
* starts at code 4 and gives the reference.
.param settled = 0
.param t_move = 100n
VBAND3 band3_src 0 pwl(0 {vddd * (1 - settled)} {t_move} {vddd * (1 - settled)} {t_move + 100p} 0)
VBAND2 band2_src 0 pwl(0 {vddd * settled} {t_move} {vddd * settled} {t_move + 100p} {vddd})
VBAND1 band1_src 0 0
VBAND0 band0_src 0 0
RBAND3 band3_src band3 100
RBAND2 band2_src band2 100
RBAND1 band1_src band1 100
RBAND0 band0_src band0 100

* Tank drive at 2.4 GHz through 5 ohm a side. The sources are set 2.5% above the swing,
* which is about what the 5 ohm lose against the bank at code 4.
VP tankp_src vdd sin(0 {1.025 * swing / 2} 2.4g)
VN tankn_src vdd sin(0 {-1.025 * swing / 2} 2.4g)
RP tankp_src tankp 5
RN tankn_src tankn 5

* trtol is set high so that the truncation error never cuts the step. A cut after the move
* shifted that run's time grid against the reference's, and the plates' 0.6 V ripple then
* read up to 0.5 mV apart, with opposite signs on the two plates.
.option method=trap reltol=1e-4 trtol=70000
.control
* Largest steady swing, code 0 at VTUNE 0.9 V, in V peak differential, told apart by supply
* and temperature and taken as the larger of each corner and its crossing. The range runs of
* this bank (core, bank and varactor extracted) gave 1.262 at tt, 0.919 at ss_hot and 0.982 at
* ff_hot_low, 1.428 at ss_cold and 1.466 at ss_cold_bcs, 1.607 at ff_cold and 1.564 at
* ff_cold_wcs, and make stress gave 1.610 at ff_cold after 200 ns.
op
let supply = v(vdd)
let celsius = $temp
if supply gt 1.25
  let swing = 1.61
else
  if supply gt 1.15
    let swing = 1.26
  else
    if celsius lt 0
      let swing = 1.47
    else
      let swing = 0.98
    end
  end
end
alterparam swing = $&swing
destroy all

* The step divides the drive's period, and both runs share their source corners, so the
* averages over whole periods see the same time grid in both. The window opens two reference
* cycles after the code changes and counts from the second DIV8 edge after that, so the
* reading starts at the window's early side.
let period = 1 / 2.4e9
let h = period / 36
let t_open = 100e-9 + 2 * 20e-9
let t_close = t_open + 4 * period
set plates = ( xbank.xu8.platep xbank.xu9.platep xbank.xu10.platep xbank.xu11.platep
+ xbank.xu12.platep xbank.xu13.platep xbank.xu14.platep xbank.xu15.platep
+ xbank.xu8.platen xbank.xu9.platen xbank.xu10.platen xbank.xu11.platen
+ xbank.xu12.platen xbank.xu13.platen xbank.xu14.platen xbank.xu15.platen )
save v(tankp) v(tankn) v(xbank.xu8.platep) v(xbank.xu9.platep) v(xbank.xu10.platep)
+ v(xbank.xu11.platep) v(xbank.xu12.platep) v(xbank.xu13.platep) v(xbank.xu14.platep)
+ v(xbank.xu15.platep) v(xbank.xu8.platen) v(xbank.xu9.platen) v(xbank.xu10.platen)
+ v(xbank.xu11.platen) v(xbank.xu12.platen) v(xbank.xu13.platen) v(xbank.xu14.platen)
+ v(xbank.xu15.platen)

* settled reference at code 4 first, then the move from code 8
foreach run 1 0
  alterparam settled = $run
  reset
  tran $&h $&t_close 0 $&h
  let vd = v(tankp) - v(tankn)
  let peak = -1
  meas tran peak max vd from=$&t_open to=$&t_close
  if peak < 0
    echo error: no swing across the tank in run $run
    quit 1
  end
  let levels = vector(16)
  let low = 10
  let k = 0
  foreach plate $plates
    let level = -10
    meas tran level avg v($plate) from=$&t_open to=$&t_close
    let bottom = 10
    meas tran bottom min v($plate) from=$&t_open to=$&t_close
    if level lt -5 or bottom gt 5
      echo error: a measure of $plate failed in run $run
      quit 1
    end
    let levels[k] = level
    if bottom lt low
      let low = bottom
    end
    let k = k + 1
  end
  if $run = 1
    set reference = ( $&levels )
    let swing_mv = 1e3 * peak
    let plate_low_mv = 1e3 * low
    echo swing_mv = $&swing_mv
    echo plate_low_mv = $&plate_low_mv
  end
  if $run = 0
    let errors = vector(16)
    let k = 0
    foreach value $reference
      let errors[k] = 1e3 * (levels[k] - $value)
      let k = k + 1
    end
    let plate_p_error_mv = vecmax(abs(errors[0,7]))
    let plate_n_error_mv = vecmax(abs(errors[8,15]))
    let plate_error_mv = plate_p_error_mv
    if plate_n_error_mv gt plate_error_mv
      let plate_error_mv = plate_n_error_mv
    end
    echo plate_p_error_mv = $&plate_p_error_mv
    echo plate_n_error_mv = $&plate_n_error_mv
    echo plate_error_mv = $&plate_error_mv
  end
  destroy all
end
.endc
.end
