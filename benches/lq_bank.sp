LUAR-QUAD lq_bank differential capacitance per band code at 2.44 GHz
.include ../spice/lq_inductor.spice

.param vdd=1.8
.param frequency=2.44e9
.csparam frequency={frequency}
.param code=0 tune_mv=900
.param band2={floor(code/4)} band1={floor(code/2)-2*floor(code/4)} band0={code-2*floor(code/2)}

* SUPPLY, TUNE AND CODE
Vdd vdd 0 {vdd}
Vtune tune_source 0 {tune_mv/1000}
Rtune tune_source tune 1k
Vbias bias_source 0 1.3
Rbias bias_source bias_v 1k
Vband2 band2 0 {vdd*band2}
Vband1 band1 0 {vdd*band1}
Vband0 band0 0 {vdd*band0}

* TANK COIL AND DIFFERENTIAL DRIVE
Xcoil tank_p tank_n vdd lq_inductor
Idrive tank_n tank_p dc 0 ac 1m
Vsense_p tank_p cell_p 0
Vsense_n tank_n cell_n 0

Xbank cell_p cell_n tune band2 band1 band0 bias_v vdd 0 lq_bank

.control
let omega = 2*pi*frequency

* CODE SWEEP AT 0.9 V TUNE
foreach code 0 1 2 3 4 5 6 7
  alterparam code = $code
  alterparam tune_mv = 900
  reset
  ac lin 1 $&frequency $&frequency
  let y = (i(vsense_p) - i(vsense_n))/2/(v(tank_p) - v(tank_n))
  let cff = 1e15*imag(y)/omega
  echo "c_code{$code}_ff = $&cff"
  set c{$code} = "$&cff"
  destroy all
end

* TUNE ENDS AT THREE CODES
foreach code 0 4 7
  foreach tmv 200 1600
    alterparam code = $code
    alterparam tune_mv = $tmv
    reset
    ac lin 1 $&frequency $&frequency
    let y = (i(vsense_p) - i(vsense_n))/2/(v(tank_p) - v(tank_n))
    let cff = 1e15*imag(y)/omega
    echo "c_code{$code}_tune{$tmv}_ff = $&cff"
    destroy all
  end
end

* STEPS
compose caps values $c0 $c1 $c2 $c3 $c4 $c5 $c6 $c7
let steps = caps[1,7] - caps[0,6]
let mean_step = mean(steps)
let worst = 100*vecmax(abs(steps - mean_step))/mean_step
echo "mean_step_ff = $&mean_step"
echo "step_error_pct = $&worst"
.endc

.end
