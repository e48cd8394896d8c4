bias: M1 drain current at the 16 bias codes, mid tank code
.include ../spice/lna_core.spice
.include ../spice/geltrimlna.spice
.include harness.spice

* quiet 50-ohm source at the port
vsource source 0 dc 0
rsource source rfin 50
.include codes.spice
.csparam supply={vdd}

.control
* M1's source current returns through the ground return alone
let current = vector(16)
let code = 0
while code < 16
  let b3 = supply*(floor(code/8) - 2*floor(code/16))
  let b2 = supply*(floor(code/4) - 2*floor(code/8))
  let b1 = supply*(floor(code/2) - 2*floor(code/4))
  let b0 = supply*(code - 2*floor(code/2))
  alter vb3 dc = $&b3
  alter vb2 dc = $&b2
  alter vb1 dc = $&b1
  alter vb0 dc = $&b0
  op
  let const.current[const.code] = @l.xdut.xreturn.lreturn[i]
  destroy
  let code = code + 1
end
setplot const
let mid = current[8]
let steps = (current[1,15] - current[0,14])/mid*100
let m1_mid_ma = mid*1000
let range_down_pct = (1 - current[0]/mid)*100
let range_up_pct = (current[15]/mid - 1)*100
let step_max_pct = vecmax(steps)
let step_min_pct = vecmin(steps)
let ratio_15_8 = current[15]/mid
let ratio_error_pct = (ratio_15_8/(41/34) - 1)*100
print m1_mid_ma range_down_pct range_up_pct step_max_pct step_min_pct ratio_15_8 ratio_error_pct
.endc
.end
