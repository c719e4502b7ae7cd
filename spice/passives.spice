* majpdac lumped transformers and baluns, Q = 12 at 84 GHz

* centre-tapped transformer
* Each half winding couples only to the facing half of the other winding, so
* the model is two coupled pairs in series. That is exact for the differential
* mode that every majpdac winding carries. The series resistance of each half
* gives Q = q at f0 and is not frequency dependent.
.subckt xfmr_ct p1 p2 pct s1 s2 sct lp=100p ls=100p k=0.7 q=12 f0=84e9
lpa p1 pa {lp/2}
rpa pa pct {6.2832*f0*lp/2/q}
lpb pct pb {lp/2}
rpb pb p2 {6.2832*f0*lp/2/q}
lsa s1 sa {ls/2}
rsa sa sct {6.2832*f0*ls/2/q}
lsb sct sb {ls/2}
rsb sb s2 {6.2832*f0*ls/2/q}
ka lpa lsa {k}
kb lpb lsb {k}
.ends xfmr_ct

* --- LO path: balun, LO amplifier feedback, modulator to driver ---

* lo_amp output to the modulator LO pair, pct unused
.subckt balun_lo p1 p2 pct s1 s2 sct
x1 p1 p2 pct s1 s2 sct xfmr_ct lp=200p ls=150p k=0.7 q=12 f0=84e9
.ends balun_lo

* modulator collectors to the driver input bases, pct at vcc_mod
.subckt xfmr_mod p1 p2 pct s1 s2 sct
x1 p1 p2 pct s1 s2 sct xfmr_ct lp=100p ls=100p k=0.7 q=12 f0=84e9
.ends xfmr_mod

* --- output path: driver to pa_core, pa_core to the 50 ohm load ---

* driver to pa_core
* lp resonates the driver collectors near 84 GHz, ls with the pa_core input bases
* k = 0.75 is what stacked windings of this size reach
.subckt xfmr_drv p1 p2 pct s1 s2 sct
x1 p1 p2 pct s1 s2 sct xfmr_ct lp=200p ls=100p k=0.75 q=12 f0=84e9
.ends xfmr_drv

* pa_core to the 50 ohm differential load
* lp and ls present about 230 ohm differential to the stack with a loaded Q near 1.1
* k = 0.8 is the tightest coupling assumed for the output balun
.subckt xfmr_out p1 p2 pct s1 s2 sct
x1 p1 p2 pct s1 s2 sct xfmr_ct lp=340p ls=140p k=0.8 q=12 f0=84e9
.ends xfmr_out

