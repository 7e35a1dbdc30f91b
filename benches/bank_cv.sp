lq_bank and lq_trim large-signal capacitance and Q per tank node
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/lq_bank.spice
.include ../build/xschem/lq_trim.spice

.param vdd=1.8
.param amplitude=0.5 frequency=2.44e9 bias=1.3
.csparam frequency={frequency}
.param band=4 trim=8 tune_mv=900
.param tune={tune_mv/1000}
.param band2={floor(band/4)} band1={floor(band/2)-2*floor(band/4)} band0={band-2*floor(band/2)}
.param trim3={floor(trim/8)} trim2={floor(trim/4)-2*floor(trim/8)}
.param trim1={floor(trim/2)-2*floor(trim/4)} trim0={trim-2*floor(trim/2)}

* SUPPLY AND STATIC PINS
Vdd vdd 0 {vdd}
Vtune tune_source 0 {tune}
Rtune tune_source tune 1k
Vbias bias_source 0 {bias}
Rbias bias_source bias_v 1k
Vband2 band2_source 0 {vdd*band2}
Rband2 band2_source band2 1k
Vband1 band1_source 0 {vdd*band1}
Rband1 band1_source band1 1k
Vband0 band0_source 0 {vdd*band0}
Rband0 band0_source band0 1k
Vtrim3 trim3_source 0 {vdd*trim3}
Rtrim3 trim3_source trim3 1k
Vtrim2 trim2_source 0 {vdd*trim2}
Rtrim2 trim2_source trim2 1k
Vtrim1 trim1_source 0 {vdd*trim1}
Rtrim1 trim1_source trim1 1k
Vtrim0 trim0_source 0 {vdd*trim0}
Rtrim0 trim0_source trim0 1k

* TANK DRIVE IN ANTIPHASE
Vbank_p bank_drive_p 0 SIN({vdd} {amplitude} {frequency})
Rbank_p bank_drive_p bank_p 1
Vbank_n bank_drive_n 0 SIN({vdd} {-amplitude} {frequency})
Rbank_n bank_drive_n bank_n 1
Vtrim_p trim_drive_p 0 SIN({vdd} {amplitude} {frequency})
Rtrim_p trim_drive_p trim_p 1
Vtrim_n trim_drive_n 0 SIN({vdd} {-amplitude} {frequency})
Rtrim_n trim_drive_n trim_n 1

* CELLS
Xbank bank_p bank_n tune band2 band1 band0 bias_v vdd 0 lq_bank
Xtrim trim_p trim_n trim3 trim2 trim1 trim0 bias_v vdd 0 lq_trim

.options reltol=1e-5 abstol=1e-14 method=gear noinit

.control
let omega = 2*pi*frequency
let period = 1/frequency
let tstep = period/200
let tstop = 12*period

* Each run lasts 12 periods and is read over the last 4. The varactor gates
* relax through their bias resistors over hundreds of nanoseconds, so a run
* keeps the gate charge of its operating point. A 1 us run reads about 0.2%
* more bank capacitance at 0.9 V tune.

* BAND CODE AND TUNE SWEEP
foreach code 0 4 7
  foreach tmv 200 500 900 1200 1600
    alterparam band = $code
    alterparam tune_mv = $tmv
    reset
    tran $&tstep $&tstop 0 $&tstep
    linearize v(bank_p) i(vbank_p)
    let last = length(time) - 1
    let phase = omega*time[last-800,last-1]
    let voltage = v(bank_p)[last-800,last-1]
    let current = -i(vbank_p)[last-800,last-1]
    let va = mean(voltage*cos(phase))
    let vb = mean(voltage*sin(phase))
    let ia = mean(current*cos(phase))
    let ib = mean(current*sin(phase))
    let g = (ia*va + ib*vb)/(va*va + vb*vb)
    let b = (ia*vb - ib*va)/(va*va + vb*vb)
    let cpf = 1e12*b/omega
    let q = b/g
    echo "bank_c_code{$code}_tune{$tmv}_pf = $&cpf"
    echo "bank_q_code{$code}_tune{$tmv} = $&q"
    if $tmv = 900
      set bank_code{$code} = "$&cpf"
    end
    destroy all
  end
end
let step = ($bank_code7 - $bank_code0)/7
echo "band_step_pf = $&step"

* TRIM CODE SWEEP
alterparam band = 4
alterparam tune_mv = 900
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam trim = $code
  reset
  tran $&tstep $&tstop 0 $&tstep
  linearize v(trim_p) i(vtrim_p)
  let last = length(time) - 1
  let phase = omega*time[last-800,last-1]
  let voltage = v(trim_p)[last-800,last-1]
  let current = -i(vtrim_p)[last-800,last-1]
  let va = mean(voltage*cos(phase))
  let vb = mean(voltage*sin(phase))
  let ia = mean(current*cos(phase))
  let ib = mean(current*sin(phase))
  let g = (ia*va + ib*vb)/(va*va + vb*vb)
  let b = (ia*vb - ib*va)/(va*va + vb*vb)
  let cff = 1e15*b/omega
  let q = b/g
  echo "trim_c_code{$code}_ff = $&cff"
  echo "trim_q_code{$code} = $&q"
  set trim_code{$code} = "$&cff"
  destroy all
end
let lsb = ($trim_code15 - $trim_code0)/15
echo "trim_lsb_ff = $&lsb"
.endc

.end
