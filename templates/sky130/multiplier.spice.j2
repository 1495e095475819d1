* multiplier, rendered by classquare from {{ sizing_file }}
* The cells of the top cell, each rendered from its own sizing file, then the top cell itself.
{{ cells }}
* four-phase quarter-square multiplier in order {{ bias.order | int }}: IX and IY into the block, IOUT out of it
* into a load held at VOUT ({{ bias.vout }} V)
.subckt multiplier IX IY IOUT VDD VSS IBIAS CLK RESET_N VALID
* every line from IBIAS alone
Xbias IBIAS VDD VSS BIASN BIASP BIASQ VREF REFN1 REFP1 REFN2 REFP2 bias
* the four phases, the memory switches and the steering lines from CLK
Xphases CLK RESET_N VDD VSS BIASN S1A S2A S1B S2B G2 G2B OE OEB XS XSB YS YSB VALID phases
* the inputs into the squarer's input node IN or into the dump node
Xsteering IX IY IN VDD VSS XS XSB YS YSB BIASN steering
* the squarer's k output on the summing node SUM
Xsquarer IN SUM VDD VSS BIASQ BIASN VREF squarer
* memory cell 1 on SUM, memory cell 2 on MEM2, which the output cell joins to SUM in cell 2's two phases
Xcell1 SUM VDD VSS S1A S2A BIASN BIASP REFN1 REFP1 memory_cell
Xcell2 MEM2 VDD VSS S1B S2B BIASN BIASP REFN2 REFP2 memory_cell
* the output gate from SUM to IOUT and cell 2's gate
Xoutput SUM IOUT MEM2 VDD VSS OE OEB G2 G2B output
.ends multiplier
