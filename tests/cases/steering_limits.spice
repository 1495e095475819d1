* one gap in the fifth combination and the standing current, both set by the test
* Stand-in steering cell for the bench's own tests: ideal switches route the inputs, and the dump node is held
* a chosen distance from IN in each of the nine input combinations, which change every 10 us.
.subckt steering IX IY IN VDD VSS XS XSB YS YSB BIASN
sxi IX IN XS VSS route
sxd IX dump XSB VSS route
syi IY IN YS VSS route
syd IY dump YSB VSS route
.model route sw vt=1.65 vh=0.1 ron=1k roff=1e12
vgap gap VSS pwl(0 0.1 10u 0.1 10.01u 0.1 20u 0.1 20.01u 0.1 30u 0.1 30.01u 0.1 40u 0.1 40.01u {gap} 50u {gap} 50.01u 0.1 60u 0.1 60.01u 0.1 70u 0.1 70.01u 0.1 80u 0.1 80.01u 0.1 90u 0.1)
bdump dump VSS v=v(IN)+v(gap)
istanding VDD VSS {standing}
.ends steering
