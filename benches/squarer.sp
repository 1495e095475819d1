squarer with an ideal memory: the input at the nine sums from -4 to +4 uA, the k output held at the memory's input
.include $ROOT/build/sky130/netlist/squarer.spice
.include $ROOT/build/sky130/netlist/squarer_parameters.spice
.include $ROOT/build/sky130/netlist/bias.spice
.option reltol=1e-5 abstol=1e-14
.param vdd=3.3
.csparam k={k_squarer} r3={r3_squarer} ihold={ihold_squarer}

vdd vdd 0 {vdd}
ibias ibias 0 0.25u
xbias ibias vdd 0 biasn biasp biasq vref refn1 refp1 refn2 refp2 bias
xdut in out vdd 0 biasq biasn vref squarer

* input current into IN, output current out of OUT into the held load
iin 0 in dc 0
vload out 0 {vload_squarer}

.control
dc iin -4u 4u 1u
let f = i(vload)
let iout_m4 = f[0]
let iout_m3 = f[1]
let iout_m2 = f[2]
let iout_m1 = f[3]
let iout_p0 = f[4]
let iout_p1 = f[5]
let iout_p2 = f[6]
let iout_p3 = f[7]
let iout_p4 = f[8]
print iout_m4 iout_m3 iout_m2 iout_m1 iout_p0 iout_p1 iout_p2 iout_p3 iout_p4

* f(x+y) - f(x) - f(y) + f(0) on the 5x5 grid, fitted to a*x*y + b (x, y in uA)
let xy = vector(25)
let product = vector(25)
let n = 0
let x = -2
while x <= 2
  let y = -2
  while y <= 2
    let xy[n] = x*y
    let product[n] = f[x+y+4] - f[x+4] - f[y+4] + f[4]
    let n = n + 1
    let y = y + 1
  end
  let x = x + 1
end
let centred = xy - mean(xy)
let fit_a = mean(product*centred)/mean(centred*centred)
let fit_b = mean(product) - fit_a*mean(xy)
let residual = abs(product - fit_a*xy - fit_b)
let nl_pct = 100*vecmax(residual)/vecmax(abs(fit_a*xy))
let full_scale_na = (f[8] - 2*f[6] + f[4])*1e9
let fit_a_na = fit_a*1e9

* io from the zero-input output, which is k (1 + r3) io plus k times the holder's current
let io_ua = (f[4]/k - ihold)/(1 + r3)*1e6
print nl_pct fit_a_na full_scale_na io_ua
.endc
.end
