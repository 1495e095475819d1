* largest gap (250 mV) in the first combination
* Stand-in steering cell for the bench's own tests: ideal switches route the inputs, and the dump node is held
* a chosen distance from IN in each of the nine input combinations, which change every 10 us.
.subckt steering IX IY IN VDD VSS XS XSB YS YSB BIASN
sxi IX IN XS VSS route
sxd IX dump XSB VSS route
syi IY IN YS VSS route
syd IY dump YSB VSS route
.model route sw vt=1.65 vh=0.1 ron=1k roff=1e12
vgap gap VSS pwl(0 0.25 10u 0.25 10.01u 0.05 20u 0.05 20.01u -0.2 30u -0.2 30.01u 0.1 40u 0.1 40.01u 0.15 50u 0.15 50.01u 0.02 60u 0.02 60.01u -0.12 70u -0.12 70.01u 0.18 80u 0.18 80.01u 0.07 90u 0.07)
bdump dump VSS v=v(IN)+v(gap)
istanding VDD VSS 0.3u
.ends steering
