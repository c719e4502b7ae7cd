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
* lp resonates the lo_amp collector and its feedback winding near 84 GHz
* ls steps the 60 ohm LO pair load up about four times at the collector
* A larger ls gives more LO swing, but at slow_hot it leaves 76 mV of DC imbalance between
* the two sides of the pa_core stack, so the lo_amp collector shunt sets the swing instead.
* k = 0.7 is what stacked windings of this size reach
.subckt balun_lo p1 p2 pct s1 s2 sct
x1 p1 p2 pct s1 s2 sct xfmr_ct lp=250p ls=60p k=0.7 q=12 f0=84e9
.ends balun_lo

* lo_amp shunt-series feedback: p1 at the collector, p2 at vcc_lo, s1 at the emitter, s2 at vss
* the emitter winding sets the real part of the input, and the collector
* winding feeds the output voltage back into it; k = 0.4 keeps mu above 1
.subckt xfmr_lofb p1 p2 pct s1 s2 sct
x1 p1 p2 pct s1 s2 sct xfmr_ct lp=600p ls=30p k=0.4 q=12 f0=84e9
.ends xfmr_lofb

* modulator collectors to the driver input bases, pct at vcc_mod
* lp tunes out the quad collector capacitance and keeps the collector swing near 0.3 V
* ls tunes the driver input bases, whose real part is low
* k = 0.7 as for balun_lo, stacked windings
.subckt xfmr_mod p1 p2 pct s1 s2 sct
x1 p1 p2 pct s1 s2 sct xfmr_ct lp=100p ls=100p k=0.7 q=12 f0=84e9
.ends xfmr_mod

* --- output path: driver to pa_core, pa_core to the 50 ohm load ---

* driver to pa_core
* lp small, so it carries the limited driver current when pa_core is off
* ls = 1.4 lp tunes out the drawn pa_core's bases with their 24 fF of wiring each; at 2 lp, sized for the
* schematic, the extracted stage stayed partly on with OOK off at fast_cold (5.7 dB on/off at 86 GHz)
* k = 0.75 is what stacked windings of this size reach
.subckt xfmr_drv p1 p2 pct s1 s2 sct
x1 p1 p2 pct s1 s2 sct xfmr_ct lp=50p ls=70p k=0.75 q=12 f0=84e9
.ends xfmr_drv

* pa_core to the 50 ohm differential load
* lp and ls present about 130 ohm differential with about 45 fF per collector, loaded Q near 1.1
* k = 0.8 is the tightest coupling assumed for the output balun
.subckt xfmr_out p1 p2 pct s1 s2 sct
x1 p1 p2 pct s1 s2 sct xfmr_ct lp=200p ls=160p k=0.8 q=12 f0=84e9
.ends xfmr_out

