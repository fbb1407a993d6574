* ----------------------------------------------------------------------------
* scandac.sp   scan DAC output current difference at every code
* ----------------------------------------------------------------------------

.param wire=1 node=0.3

* ============================================================================
* Supplies and code
* ============================================================================

Vdd    vdd    0 {vdd}
Vcode6 code6  0 0
Vcode5 code5  0 0
Vcode4 code4  0 0
Vcode3 code3  0 0
Vcode2 code2  0 0
Vcode1 code1  0 0
Vcode0 code0  0 0

* The outputs are held at 0.3 V, where the slicer's tp and tn sit while the
* decision forms, and each current is read in its own source.
Vtp   tp    0 {node}
Vtn   tn    0 {node}

* ============================================================================
* DAC under test
* ============================================================================

Xdac  code6 code5 code4 code3 code2 code1 code0 tp tn vdd 0 scandac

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
let difference = vector(128)
let total = vector(128)
let drawn = vector(128)
let code = 0
while code < 128
  let level6 = supply * (floor(code / 64) - 2 * floor(code / 128))
  let level5 = supply * (floor(code / 32) - 2 * floor(code / 64))
  let level4 = supply * (floor(code / 16) - 2 * floor(code / 32))
  let level3 = supply * (floor(code / 8)  - 2 * floor(code / 16))
  let level2 = supply * (floor(code / 4)  - 2 * floor(code / 8))
  let level1 = supply * (floor(code / 2)  - 2 * floor(code / 4))
  let level0 = supply * (code - 2 * floor(code / 2))
  alter vcode6 dc = level6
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

* Steps, the least and most of them, and those at the 8-code boundaries,
* where the lower segment hands over to the upper one
let mean_step = (difference[127] - difference[0]) / 127
let step = vector(127)
let index = 0
while index < 127
  let step[index] = (difference[index + 1] - difference[index]) / mean_step
  let index = index + 1
end
let smallest = step[0]
let largest = step[0]
let index = 1
while index < 127
  if step[index] < smallest
    let smallest = step[index]
  end
  if step[index] > largest
    let largest = step[index]
  end
  let index = index + 1
end
let boundary_smallest = step[7]
let boundary_largest = step[7]
let index = 15
while index < 127
  if step[index] < boundary_smallest
    let boundary_smallest = step[index]
  end
  if step[index] > boundary_largest
    let boundary_largest = step[index]
  end
  let index = index + 8
end
let difference0 = difference[0]
let difference63 = difference[63]
let difference64 = difference[64]
let difference127 = difference[127]
let mid_step = difference[64] - difference[63]
let step64 = step[63]
let total64 = total[64]
let supply_ua = drawn[64]
let unit_ua = mean_step / 2
echo "difference0_ua = $&difference0"
echo "difference63_ua = $&difference63"
echo "difference64_ua = $&difference64"
echo "difference127_ua = $&difference127"
echo "mid_step_ua = $&mid_step"
echo "step64_lsb = $&step64"
echo "total_ua = $&total64"
echo "supply_ua = $&supply_ua"
echo "unit_ua = $&unit_ua"
echo "smallest_step_lsb = $&smallest"
echo "largest_step_lsb = $&largest"
echo "boundary_smallest_lsb = $&boundary_smallest"
echo "boundary_largest_lsb = $&boundary_largest"
.endc
.end
