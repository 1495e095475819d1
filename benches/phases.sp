phases holds reset with the clock running, then runs two multiplications and measures the second one's edges, unscheduled pulses and supply
.include $ROOT/build/sky130/netlist/phases.spice
.include $ROOT/build/sky130/netlist/phases_parameters.spice
.include $ROOT/build/sky130/netlist/bias.spice
.option method=gear reltol=1e-4 chgtol=1e-16
.param vdd=3.3 duty=0.45 period=2.5u edge=10n start=0.5u
.csparam th={vdd/2} cycle={period} first={first_need} lead={lead_need}

* the generator has its own supply, so that only its current is averaged
vdd vdd 0 {vdd}
vgen vddg 0 {vdd}
ibias ibias 0 0.25u
xbias ibias vdd 0 biasn biasp biasq vref refn1 refp1 refn2 refp2 bias

* CLK rises at 0.5 us and every period after; RESET_N rises at 2 us, while CLK is low at either duty, so the
* first multiplication runs from 3 us and the second from 13 to 23 us
vrst rn 0 pwl(0 0 2u 0 2.01u {vdd})
vclk clk 0 pulse(0 {vdd} {start - edge/2} {edge} {edge} {duty*period - edge} {period})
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
* chgtol is 0.1 fC because the default 10 fC is more than a logic node's whole swing (about 6 fC), and with it
* output steps of 5 and 20 ns changed the counter's schedule. The largest step is 0.4 ns, so that a pulse 0.5 ns
* wide at VDD/2 holds at least one time point.
tran 1n 23.5u 0 0.4n

* reset: both cells' switches and cell 2's gate closed, the output gate and VALID low, over one clock period
meas tran s1a_reset min v(s1a) from=0.2u to=1.9u
meas tran s2a_reset min v(s2a) from=0.2u to=1.9u
meas tran s1b_reset min v(s1b) from=0.2u to=1.9u
meas tran s2b_reset min v(s2b) from=0.2u to=1.9u
meas tran g2_reset min v(g2) from=0.2u to=1.9u
meas tran oe_reset max v(oe) from=0.2u to=1.9u
meas tran valid_reset max v(valid) from=0.2u to=1.9u

* phase 4 to 1: the output gate opens, then cell 1 writes
meas tran oe_off when v(oe)=$&th fall=1 td=12.9u
meas tran s1a_on1 when v(s1a)=$&th rise=1 td=12.9u
meas tran s2a_off1 when v(s2a)=$&th fall=1 td=12.9u

* phase 1 to 2: cell 1 holds, then cell 2 writes and its gate closes
meas tran s1a_off1 when v(s1a)=$&th fall=1 td=15.4u
meas tran s2a_on1 when v(s2a)=$&th rise=1 td=15.4u
meas tran s1b_on when v(s1b)=$&th rise=1 td=15.4u
meas tran s2b_off when v(s2b)=$&th fall=1 td=15.4u
meas tran g2_on when v(g2)=$&th rise=1 td=15.4u
meas tran xs_off when v(xs)=$&th fall=1 td=15.4u

* phase 2 to 3: cell 2 holds, then cell 1 writes
meas tran s1b_off when v(s1b)=$&th fall=1 td=17.9u
meas tran s2b_on when v(s2b)=$&th rise=1 td=17.9u
meas tran s1a_on3 when v(s1a)=$&th rise=1 td=17.9u
meas tran s2a_off3 when v(s2a)=$&th fall=1 td=17.9u
meas tran ys_on when v(ys)=$&th rise=1 td=17.9u

* phase 3 to 4: cell 1 holds, then the output gate closes and cell 2's gate opens
meas tran s1a_off3 when v(s1a)=$&th fall=1 td=20.4u
meas tran s2a_on3 when v(s2a)=$&th rise=1 td=20.4u
meas tran oe_on when v(oe)=$&th rise=1 td=20.4u
meas tran g2_off when v(g2)=$&th fall=1 td=20.4u
meas tran xs_on when v(xs)=$&th rise=1 td=20.4u
meas tran s1a_on5 when v(s1a)=$&th rise=1 td=22.9u


* VALID's rising edges of the two multiplications
meas tran valid_first when v(valid)=$&th rise=1 td=2.1u
meas tran valid_second when v(valid)=$&th rise=1 td=12.9u
* VALID must stay low from reset to the first multiplication's phase 4
meas tran valid_early max v(valid) from=0.2u to=10.4u
meas tran iavg avg i(vgen) from=13u to=23u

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

* lines away from their reset level while RESET_N is low
let reset_open = (s1a_reset lt th) + (s2a_reset lt th) + (s1b_reset lt th) + (s2b_reset lt th) + (g2_reset lt th) + (oe_reset gt th) + (valid_reset gt th)

* every crossing of VDD/2 in the second multiplication, against the schedule of one multiplication: S1A and S2A
* switch twice each way, every other line once each way, in every input order
let points = length(time)
let inside = (time[1,points-1] ge 12.95u)*(time[1,points-1] le 22.95u)
let counted = points - 1
let high = v(s1a) gt th
let cross_s1a = floor(mean(abs(high[1,points-1] - high[0,points-2])*inside)*counted + 0.5)
let high = v(s2a) gt th
let cross_s2a = floor(mean(abs(high[1,points-1] - high[0,points-2])*inside)*counted + 0.5)
let high = v(s1b) gt th
let cross_s1b = floor(mean(abs(high[1,points-1] - high[0,points-2])*inside)*counted + 0.5)
let high = v(s2b) gt th
let cross_s2b = floor(mean(abs(high[1,points-1] - high[0,points-2])*inside)*counted + 0.5)
let high = v(g2) gt th
let cross_g2 = floor(mean(abs(high[1,points-1] - high[0,points-2])*inside)*counted + 0.5)
let high = v(g2b) gt th
let cross_g2b = floor(mean(abs(high[1,points-1] - high[0,points-2])*inside)*counted + 0.5)
let high = v(oe) gt th
let cross_oe = floor(mean(abs(high[1,points-1] - high[0,points-2])*inside)*counted + 0.5)
let high = v(oeb) gt th
let cross_oeb = floor(mean(abs(high[1,points-1] - high[0,points-2])*inside)*counted + 0.5)
let high = v(xs) gt th
let cross_xs = floor(mean(abs(high[1,points-1] - high[0,points-2])*inside)*counted + 0.5)
let high = v(xsb) gt th
let cross_xsb = floor(mean(abs(high[1,points-1] - high[0,points-2])*inside)*counted + 0.5)
let high = v(ys) gt th
let cross_ys = floor(mean(abs(high[1,points-1] - high[0,points-2])*inside)*counted + 0.5)
let high = v(ysb) gt th
let cross_ysb = floor(mean(abs(high[1,points-1] - high[0,points-2])*inside)*counted + 0.5)
let high = v(valid) gt th
let cross_valid = floor(mean(abs(high[1,points-1] - high[0,points-2])*inside)*counted + 0.5)
let extra_crossings = abs(cross_s1a - 4) + abs(cross_s2a - 4) + abs(cross_s1b - 2) + abs(cross_s2b - 2) + abs(cross_g2 - 2) + abs(cross_g2b - 2) + abs(cross_oe - 2) + abs(cross_oeb - 2) + abs(cross_xs - 2) + abs(cross_xsb - 2) + abs(cross_ys - 2) + abs(cross_ysb - 2) + abs(cross_valid - 2)
* a pulse is two crossings
let extra_pulses = ceil(extra_crossings/2)
let largest_step_ns = vecmax(time[1,points-1] - time[0,points-2])*1e9

print gap_out_in gap_a_b gap_b_a gap_a_out lag_ns steer_ns gap_ns
print first_us first_need_us first_margin_ns lead_us lead_need_us lead_margin_ns
print g2_ns valid_phases idd_ua reset_open
print cross_s1a cross_s2a cross_s1b cross_s2b cross_g2 cross_g2b cross_oe cross_oeb cross_xs cross_xsb cross_ys cross_ysb cross_valid
print extra_crossings extra_pulses largest_step_ns
* every node voltage, for the rail check of classquare.rails
write rails.raw allv
.endc
.end
