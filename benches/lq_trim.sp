LUAR-QUAD lq_trim differential capacitance per trim code at 2.44 GHz
.include ../spice/lq_inductor.spice

.param vdd=1.8
.param frequency=2.44e9
.csparam frequency={frequency}
.param code=0
.param bit3={floor(code/8)} bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}

* SUPPLY AND CODE
Vdd vdd 0 {vdd}
Vtrim3 trim3 0 {vdd*bit3}
Vtrim2 trim2 0 {vdd*bit2}
Vtrim1 trim1 0 {vdd*bit1}
Vtrim0 trim0 0 {vdd*bit0}

* TANK COIL AND DIFFERENTIAL DRIVE
Xcoil tank_p tank_n vdd lq_inductor
Idrive tank_n tank_p dc 0 ac 1m
Vsense_p tank_p cell_p 0
Vsense_n tank_n cell_n 0

Xtrim cell_p cell_n trim3 trim2 trim1 trim0 0 vdd 0 lq_trim

.control
let omega = 2*pi*frequency

* CODE SWEEP
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $code
  reset
  ac lin 1 $&frequency $&frequency
  let y = (i(vsense_p) - i(vsense_n))/2/(v(tank_p) - v(tank_n))
  let cff = 1e15*imag(y)/omega
  echo "c_code{$code}_ff = $&cff"
  set c{$code} = "$&cff"
  destroy all
end

* STEPS
compose caps values $c0 $c1 $c2 $c3 $c4 $c5 $c6 $c7 $c8 $c9 $c10 $c11 $c12 $c13 $c14 $c15
let steps = caps[1,15] - caps[0,14]
let mean_step = mean(steps)
let worst = 100*vecmax(abs(steps - mean_step))/mean_step
echo "mean_step_ff = $&mean_step"
echo "step_error_pct = $&worst"
.endc

.end
