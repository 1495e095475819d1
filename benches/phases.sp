phases runs two multiplications after RESET_N and measures the sub-phases, gaps, VALID and its supply current
.include $ROOT/build/sky130/netlist/phases.spice
.include $ROOT/build/sky130/netlist/phases_bias.spice
.option method=gear reltol=1e-4
.param vdd=3.3 duty=0.45 period=2.5u edge=10n
.csparam th={vdd/2} cycle={period} first={first_need} lead={lead_need}

* the generator has its own supply, so that only its current is averaged
vdd vdd 0 {vdd}
vgen vddg 0 {vdd}
xbias vdd 0 biasn phases_bias

* RESET_N rises while CLK is low; CLK rises at 2.5 us and every period after, so the second multiplication
* runs from 12.5 to 22.5 us
vrst rn 0 pwl(0 0 1u 0 1.01u {vdd})
vclk clk 0 pulse(0 {vdd} {period - edge/2} {edge} {edge} {duty*period - edge} {period})
xdut clk rn vddg 0 biasn s1a s2a s1b s2b g2 g2b oe oeb xs xsb ys ysb valid phases

* each line loaded by the gates it drives and its wiring
cs1a s1a 0 {load_s1a}
cs2a s2a 0 {load_s2a}
cs1b s1b 0 {load_s1b}
cs2b s2b 0 {load_s2b}
cg2 g2 0 {load_g2}
cg2b g2b 0 {load_g2b}
coe oe 0 {load_oe}
coeb oeb 0 {load_oeb}
cxs xs 0 {load_xs}
cxsb xsb 0 {load_xsb}
cys ys 0 {load_ys}
cysb ysb 0 {load_ysb}
cvalid valid 0 {load_valid}

.control
tran 1n 23u

* phase 4 to 1: the output gate opens, then cell 1 writes
meas tran oe_off when v(oe)=$&th fall=1 td=12.4u
meas tran s1a_on1 when v(s1a)=$&th rise=1 td=12.4u
meas tran s2a_off1 when v(s2a)=$&th fall=1 td=12.4u

* phase 1 to 2: cell 1 holds, then cell 2 writes and its gate closes
meas tran s1a_off1 when v(s1a)=$&th fall=1 td=14.9u
meas tran s2a_on1 when v(s2a)=$&th rise=1 td=14.9u
meas tran s1b_on when v(s1b)=$&th rise=1 td=14.9u
meas tran s2b_off when v(s2b)=$&th fall=1 td=14.9u
meas tran g2_on when v(g2)=$&th rise=1 td=14.9u
meas tran xs_off when v(xs)=$&th fall=1 td=14.9u

* phase 2 to 3: cell 2 holds, then cell 1 writes
meas tran s1b_off when v(s1b)=$&th fall=1 td=17.4u
meas tran s2b_on when v(s2b)=$&th rise=1 td=17.4u
meas tran s1a_on3 when v(s1a)=$&th rise=1 td=17.4u
meas tran s2a_off3 when v(s2a)=$&th fall=1 td=17.4u
meas tran ys_on when v(ys)=$&th rise=1 td=17.4u

* phase 3 to 4: cell 1 holds, then the output gate closes and cell 2's gate opens
meas tran s1a_off3 when v(s1a)=$&th fall=1 td=19.9u
meas tran s2a_on3 when v(s2a)=$&th rise=1 td=19.9u
meas tran oe_on when v(oe)=$&th rise=1 td=19.9u
meas tran g2_off when v(g2)=$&th fall=1 td=19.9u
meas tran xs_on when v(xs)=$&th rise=1 td=19.9u
meas tran s1a_on5 when v(s1a)=$&th rise=1 td=22.4u

* VALID's rising edges of the two multiplications
meas tran valid_first when v(valid)=$&th rise=1 td=1.1u
meas tran valid_second when v(valid)=$&th rise=1 td=12.4u
* VALID must stay low from RESET_N's release to the first multiplication's phase 4
meas tran valid_early max v(valid) from=1.05u to=9.9u
meas tran iavg avg i(vgen) from=12.5u to=22.5u

* gaps between switches that must not be closed together, and S2 closing after S1 has opened
let gap_out_in = (s1a_on1 - oe_off)*1e9
let gap_a_b = (s1b_on - s1a_off1)*1e9
let gap_b_a = (s1a_on3 - s1b_off)*1e9
let gap_a_out = (oe_on - s1a_off3)*1e9
let lag_ns = min(min(s2a_on1 - s1a_off1, s2b_on - s1b_off), s2a_on3 - s1a_off3)*1e9
let steer_ns = min(min(xs_off - s1a_off1, ys_on - s1b_off), xs_on - s1a_off3)*1e9
let gap_ns = min(min(min(gap_out_in, gap_a_b), min(gap_b_a, gap_a_out)), min(lag_ns, steer_ns))

* sub-phases of the three writes
let first_us = min(min(s2a_off1 - s1a_on1, s2b_off - s1b_on), s2a_off3 - s1a_on3)*1e6
let lead_us = min(min(s1a_off1 - s2a_off1, s1b_off - s2b_off), s1a_off3 - s2a_off3)*1e6
let first_need_us = first*1e6
let lead_need_us = lead*1e6
let first_margin_ns = (first_us - first_need_us)*1e3
let lead_margin_ns = (lead_us - lead_need_us)*1e3

* cell 2's gate switches while cell 1 holds: the least time from a G2 edge to S1A's edges around it
let g2_ns = min(min(g2_on - s1a_off1, s1a_on3 - g2_on), min(g2_off - s1a_off3, s1a_on5 - g2_off))*1e9

let valid_phases = floor((valid_second - valid_first)/cycle + 0.5)*(valid_early lt th)
let idd_ua = -iavg*1e6
print gap_out_in gap_a_b gap_b_a gap_a_out lag_ns steer_ns gap_ns
print first_us first_need_us first_margin_ns lead_us lead_need_us lead_margin_ns
print g2_ns valid_phases idd_ua
.endc
.end
