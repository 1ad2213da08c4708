* trim_bank_cell: unit steps of the bank's coupling from col to vg, against one C_in of 22 kit units

.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0

* supplies
vvdd vdd 0 {vdd}
vvddpix vddpix 0 {vddpix}

* static settings: vg held at the reset level, its current measured
vvg vg 0 dc 0.6 ac 0
vtrim0 trim0 0 {b0*vdd}
vtrim1 trim1 0 {b1*vdd}
vtrim2 trim2 0 {b2*vdd}
vtrim3 trim3 0 {b3*vdd}
vtrim4 trim4 0 {b4*vdd}
vtrim5 trim5 0 {b5*vdd}

* column from the pixel's follower, at the middle of its swing
vcol source 0 dc 1.0 ac 1
rcol source col 2k

* one unit of C_in from the kit, driven alike
vreference reference 0 dc 0 ac 1
xreference reference 0 cap_cmim w=2.85e-6 l=2.85e-6 m=1

xdut col vg trim0 trim1 trim2 trim3 trim4 trim5 vdd vddpix 0 trim_bank

.control
save i(vvg) v(col) i(vreference)
* carries: the codes whose step from the code before is measured
compose codes values 0 1 2 3 4 7 8 15 16 31 32 63
compose carries values 0 1 1 0 1 0 1 0 1 0 1 0
let n = 0
while n lt length(codes)
  let code = codes[n]
  let j = 0
  while j lt 6
    let bit = floor(code/2^j) - 2*floor(code/2^(j + 1))
    alterparam b$&j = $&bit
    let j = j + 1
  end
  reset
  ac lin 1 100k 100k
  let c_ff = 1e15*mag(i(vvg))/(2*pi*frequency*mag(v(col)))
  let c_in_ff = 22e15*mag(i(vreference))/(2*pi*frequency)
  if carries[n] eq 1
    let step_pct = 100*(c_ff - $c_last)/c_in_ff
    echo "step_pct = $&step_pct"
  end
  if code eq 63
    echo "span_ff = $&c_ff"
  end
  set c_last = "$&c_ff"
  let n = n + 1
end
.endc

.end
