GEMBAR core alone over temperature: the zero-TC base voltage VBG0 and the slope at k
* gembar_core at transistor level, VPS from {2.3+0.5*(vdd-3.3)} V through 1 kOhm (the
* preregulator's range), the switch gates from VPS-level sources through 1 kOhm, LX tied
* to LG, VBG loaded by 0.2 pF (the buffer's input and the wire); the divider's top FBT
* held by a 1.2 V source (R5/R6 only set k, the ratio 15/13 of matched units).
* For codes 12 to 20 (HALF in) VBG is swept from -40 to 125 C; its slope at 27 C changes
* sign between two codes, and VBG0, the base voltage with zero slope at 27 C, is taken by
* linear interpolation between them. k = 1.2 V / VBG0 is what the divider should be.
* Figures: vb0_v, k_ideal (1.2 / vb0_v), k_design (15/13), code0 (the zero-slope code,
* fractional), vout0_v = k_design * vb0_v, slope_uv_c (VBG's slope at 27 C at code 16),
* lsb_mv (VOUT step per code at 27 C, k_design times VBG's).
.param vps={2.3+0.5*(vdd-3.3)} code=16
vps vpss 0 {vps}
rps vpss vps 1k
vg4 g4s 0 {vps*(1-floor(code/16))}
vg3 g3s 0 {vps*(1-(floor(code/8)-2*floor(code/16)))}
vg2 g2s 0 {vps*(1-(floor(code/4)-2*floor(code/8)))}
vg1 g1s 0 {vps*(1-(floor(code/2)-2*floor(code/4)))}
vg0 g0s 0 {vps*(1-(code-2*floor(code/2)))}
rg4 g4s g4 1k
rg3 g3s g3 1k
rg2 g2s g2 1k
rg1 g1s g1 1k
rg0 g0s g0 1k
xc vps 0 vbg fbt fb g4 g3 g2 g1 g0 0 lx lx gembar_core
vfbt fbt 0 1.2
cbg vbg 0 0.2p
.nodeset v(vbg)=1.04 v(lx)=1.8

.control
let kd = 15/13
let n = 9
let slopes = vector(9)
let vbs = vector(9)
let j = 0
while j < n
  let c = 12 + j
  alterparam code = $&c
  reset
  dc temp -40 125 1
  let d = deriv(v(vbg))
  meas dc s27 find d at=27
  meas dc v27 find v(vbg) at=27
  let slopes[j] = s27
  let vbs[j] = v27
  let j = j + 1
end
let code0 = -1
let vb0 = 0
let j = 0
while j < n - 1
  if slopes[j] le 0
    if slopes[j+1] gt 0
      let f = -slopes[j] / (slopes[j+1] - slopes[j])
      let code0 = 12 + j + f
      let vb0 = vbs[j] + f*(vbs[j+1] - vbs[j])
    end
  end
  let j = j + 1
end
let kid = 1.2 / vb0
let vout0 = kd * vb0
let s16 = slopes[4] * 1e6
let lsb = kd * (vbs[8] - vbs[0]) / 8 * 1000
echo "vb0_v = $&vb0"
echo "k_ideal = $&kid"
echo "k_design = $&kd"
echo "code0 = $&code0"
echo "vout0_v = $&vout0"
echo "slope_uv_c = $&s16"
echo "lsb_mv = $&lsb"
.endc
.end
