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

* --- output path: driver to pa_core, pa_core to the 50 ohm load ---

