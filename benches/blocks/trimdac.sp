* ----------------------------------------------------------------------------
* trimdac.sp   trim DAC output current difference at every code
* ----------------------------------------------------------------------------

.param wire=1 node=0.3

* ============================================================================
* Supplies and code
* ============================================================================

Vdd   vdd   0 {vdd}
Vcode5 code5 0 0
Vcode4 code4 0 0
Vcode3 code3 0 0
Vcode2 code2 0 0
Vcode1 code1 0 0
Vcode0 code0 0 0

* The outputs are held at 0.3 V, where the slicer's tp and tn sit while the
* decision forms, and each current is read in its own source.
Vtp   tp    0 {node}
Vtn   tn    0 {node}

* ============================================================================
* DAC under test
* ============================================================================

Xdac  code5 code4 code3 code2 code1 code0 tp tn vdd 0 trimdac

* The DAC bias diodes start on and small pivots stand, since a first
* operating-point guess with every switch off can be singular
.options pivrel=1e-9
.nodeset v(xdac.reference)=0.25 v(xdac.biashigh)={vdd-0.3} v(xdac.biaslow)={vdd-0.3}

* ============================================================================
* Code sweep
* ============================================================================
* Each code gets its own operating point. The difference I(tp) - I(tn) is in
* uA, and each step is divided by the mean step over the whole range.
.control
let supply = @vdd[dc]
let difference = vector(64)
let total = vector(64)
let drawn = vector(64)
let code = 0
while code < 64
  let level5 = supply * (floor(code / 32) - 2 * floor(code / 64))
  let level4 = supply * (floor(code / 16) - 2 * floor(code / 32))
  let level3 = supply * (floor(code / 8)  - 2 * floor(code / 16))
  let level2 = supply * (floor(code / 4)  - 2 * floor(code / 8))
  let level1 = supply * (floor(code / 2)  - 2 * floor(code / 4))
  let level0 = supply * (code - 2 * floor(code / 2))
  alter vcode5 dc = level5
  alter vcode4 dc = level4
  alter vcode3 dc = level3
  alter vcode2 dc = level2
  alter vcode1 dc = level1
  alter vcode0 dc = level0
  op
  let difference[code] = (i(vtp) - i(vtn)) * 1e6
  let total[code] = (i(vtp) + i(vtn)) * 1e6
  let drawn[code] = -i(vdd) * 1e6
  let code = code + 1
end

* Steps, the least of them, and those at the 8-code boundaries
let mean_step = (difference[63] - difference[0]) / 63
let step = vector(63)
let index = 0
while index < 63
  let step[index] = (difference[index + 1] - difference[index]) / mean_step
  let index = index + 1
end
let smallest = step[0]
let largest = step[0]
let index = 1
while index < 63
  if step[index] < smallest
    let smallest = step[index]
  end
  if step[index] > largest
    let largest = step[index]
  end
  let index = index + 1
end
let difference0 = difference[0]
let difference31 = difference[31]
let difference32 = difference[32]
let difference63 = difference[63]
let total32 = total[32]
let supply_ua = drawn[32]
let unit_ua = mean_step / 2
let step8 = step[7]
let step16 = step[15]
let step24 = step[23]
let step32 = step[31]
let step40 = step[39]
let step48 = step[47]
let step56 = step[55]
echo "difference0_ua = $&difference0"
echo "difference31_ua = $&difference31"
echo "difference32_ua = $&difference32"
echo "difference63_ua = $&difference63"
echo "total_ua = $&total32"
echo "supply_ua = $&supply_ua"
echo "unit_ua = $&unit_ua"
echo "smallest_step_lsb = $&smallest"
echo "largest_step_lsb = $&largest"
echo "step8_lsb = $&step8"
echo "step16_lsb = $&step16"
echo "step24_lsb = $&step24"
echo "step32_lsb = $&step32"
echo "step40_lsb = $&step40"
echo "step48_lsb = $&step48"
echo "step56_lsb = $&step56"
.endc
.end
