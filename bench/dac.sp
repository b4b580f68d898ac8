Sanderling-clock DAC output current at every code, DC
* IOUT is held 0.6 V below VDD, where the mirror's PMOS diode holds it.

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
IREF vdd iref 20u
VEN en 0 {vdd}
VOUT iout 0 {vdd-0.6}

* CODE PINS, set by the loop below
VB0 b0 0 0
VB1 b1 0 0
VB2 b2 0 0
VB3 b3 0 0
VB4 b4 0 0
VB5 b5 0 0

XDAC vdd 0 en iref b5 b4 b3 b2 b1 b0 iout sanderling_dac

.control
* Vectors made after an op belong to its plot, so the supply and every
* result are made first and then written into the constant plot by name.
let supply = 0
let current = vector(64)
let code = 0
op
let const.supply = v(vdd)
destroy all

* ONE OPERATING POINT FOR EACH CODE
while code < 64
  let rest = code
  let level = supply * (rest - 2 * floor(rest / 2))
  alter vb0 dc = $&level
  let rest = floor(rest / 2)
  let level = supply * (rest - 2 * floor(rest / 2))
  alter vb1 dc = $&level
  let rest = floor(rest / 2)
  let level = supply * (rest - 2 * floor(rest / 2))
  alter vb2 dc = $&level
  let rest = floor(rest / 2)
  let level = supply * (rest - 2 * floor(rest / 2))
  alter vb3 dc = $&level
  let rest = floor(rest / 2)
  let level = supply * (rest - 2 * floor(rest / 2))
  alter vb4 dc = $&level
  let rest = floor(rest / 2)
  let level = supply * (rest - 2 * floor(rest / 2))
  alter vb5 dc = $&level
  op
  let const.current[const.code] = -i(vout)
  destroy all
  let code = code + 1
end

* FIGURES
let step = current[1,63] - current[0,62]
let dac_min_step_ua = vecmin(step) * 1e6
let dac_max_step_ua = vecmax(step) * 1e6
let dac_zero_code_ua = current[0] * 1e6
let dac_full_scale_ua = current[63] * 1e6
echo dac_min_step_ua = $&dac_min_step_ua
echo dac_max_step_ua = $&dac_max_step_ua
echo dac_zero_code_ua = $&dac_zero_code_ua
echo dac_full_scale_ua = $&dac_full_scale_ua
.endc
.end
