waveforms for the rail check, with a generator of ideal elements in place of the phase generator
.param vdd=3.3 below=0.11 above=0

.subckt stub node
rstub node inside 1k
vstub inside 0 -1
.ends stub

.subckt gen clk rn vdd vss biasn s1a s2a s1b s2b g2 g2b oe oeb xs xsb ys ysb valid
rclk clk vss 1meg
rrn rn vss 1meg
rbiasn biasn vss 1meg
rs1a s1a vss 1meg
rs2a s2a vss 1meg
rs1b s1b vss 1meg
rs2b s2b vss 1meg
rg2 g2 vss 1meg
rg2b g2b vss 1meg
roe oe vss 1meg
roeb oeb vss 1meg
rxs xs vss 1meg
rxsb xsb vss 1meg
rys ys vss 1meg
rysb ysb vss 1meg
rvalid valid vss 1meg
vunder under vss pwl(0 0 1n 0 2n {-below} 3n 0)
vover over vdd pwl(0 0 4n 0 5n {above} 6n 0)
* a node inside a device subcircuit sits 1 V below VSS and must be left out
xstub vss stub
.ends gen

* a node outside the generator, also 1 V below VSS
vother other 0 -1
vgen vddg 0 {vdd}
xdut clk rn vddg 0 biasn s1a s2a s1b s2b g2 g2b oe oeb xs xsb ys ysb valid gen

.control
tran 0.05n 8n
write below_110.raw allv
alterparam below=0.09
reset
tran 0.05n 8n
write below_90.raw allv
alterparam below=0.06
alterparam above=0.08
reset
tran 0.05n 8n
write above_larger.raw allv
alterparam below=0.08
alterparam above=0.06
reset
tran 0.05n 8n
write below_larger.raw allv
write outside.raw v(other) v(vddg)
.endc
.end
