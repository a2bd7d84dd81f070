* current dac
*-----------------------------------------------------------------------------
* current_dac.sp               Ideal 4-bit current DAC for dnl.inc
*-----------------------------------------------------------------------------

* Fifteen unit sources of iunit times their weight w1 to w15 and a bleed
* source all sink from out, which vout holds at 0 V. Unit n belongs to bit 0
* (n = 1), bit 1 (2, 3), bit 2 (4 to 7) or bit 3 (8 to 15). A unit is on
* while its bit of the code is 0, so the current falls as the code rises,
* or while it is 1 with falling = 0. With unary = 1 the units are a
* thermometer instead, unit n on for codes below n (or from n up).
* garble = 1 to 4 removes dac_i, cuts it to 15 codes, or puts an infinite
* or NaN current into it.

.param ibleed  = 2u
.param iunit   = 1u
.param falling = 1
.param unary   = 0
.param garble  = 0
.param w1      = 1
.param w2      = 1
.param w3      = 1
.param w4      = 1
.param w5      = 1
.param w6      = 1
.param w7      = 1
.param w8      = 1
.param w9      = 1
.param w10     = 1
.param w11     = 1
.param w12     = 1
.param w13     = 1
.param w14     = 1
.param w15     = 1

.csparam falling = {falling}
.csparam unary   = {unary}
.csparam garble  = {garble}

vout    out  0  dc 0
ibleed  out  0  dc {ibleed}
i1      out  0  dc {iunit*w1}
i2      out  0  dc {iunit*w2}
i3      out  0  dc {iunit*w3}
i4      out  0  dc {iunit*w4}
i5      out  0  dc {iunit*w5}
i6      out  0  dc {iunit*w6}
i7      out  0  dc {iunit*w7}
i8      out  0  dc {iunit*w8}
i9      out  0  dc {iunit*w9}
i10     out  0  dc {iunit*w10}
i11     out  0  dc {iunit*w11}
i12     out  0  dc {iunit*w12}
i13     out  0  dc {iunit*w13}
i14     out  0  dc {iunit*w14}
i15     out  0  dc {iunit*w15}

.control
set numdgt = 10

* unit currents and bits
let unit_on  = vector(16)
let unit_bit = vector(16)
let unit = 1
while unit le 15
  set unit_source = i$&unit
  let unit_on[unit]  = @{$unit_source}[dc]
  let unit_bit[unit] = (unit ge 2) + (unit ge 4) + (unit ge 8)
  let unit = unit + 1
end

* Every vector is made while const is the current plot, so the op plots
* find them there and dac_i collects all 16 codes.
let dac_i = vector(16)
let code  = 0
while code lt 16
  let unit = 1
  while unit le 15
    if unary
      let lit = unit le code
    else
      let lit = floor(code/2^unit_bit[unit]) - 2*floor(code/2^(unit_bit[unit] + 1))
    end
    if falling
      let lit = 1 - lit
    end
    alter i$&unit dc = unit_on[unit]*lit
    let unit = unit + 1
  end
  op
  let dac_i[code] = -i(vout)
  let code = code + 1
end

* damaged inputs, dac_i removed from const where it lives
if garble eq 1
  set dac_plot = $curplot
  setplot const
  unlet dac_i
  setplot $dac_plot
end
if garble eq 2
  let dac_i = dac_i[0,14]
end
if garble eq 3
  let dac_i[4] = 1e400
end
if garble eq 4
  let dac_i[4] = 1e400 - 1e400
end

.include $ROOT/benches/measure/dnl.inc
let dnl_points = length(dnl_lsb)
print dnl_points
.endc
.end
