* Sapflat Newton tolerance for benches that read VREF from an operating point

* tighten the Newton tolerance
* At the default reltol of 1e-3 the DC point may stop up to 1.2 mV off at VREF, which R_f leaves
* weakly tied; with the bypass on, one such point sat 0.67 mV below the core.
.option reltol=1e-4
