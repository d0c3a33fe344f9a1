# Sampler distortion at 97 MHz

With 8 um PMOS switches, vtc_hd3 gave -46 dBc at tt, while the static transfer was straight within 0.3%. The rest came from the switch on-resistance, which changes with the input as the PMOS carries most of the range, so the tracking error at 97 MHz has a third-order part.

The PMOS switches are now 16 um (four fingers), with the trk_b inverter scaled to 18/9 um, and HD3 at tt is -50.8 dBc. The larger switches inject more charge as they open, so both sampled nodes start about 90 mV above the input instead of 50 mV. The offset is the same on both sides, but it moves the latest edge out by about 100 ps at code 7. The gain at code 7 also rises by about 6% (852 against 805 ps at 0.4 V), which the trim absorbs (code 8 instead of 7 at tt). The trk_b edge is now 73 ps after trk at tt and 117 ps at ss, so a ramp pin that rises 85 ps after trk starts the sinks before the PMOS switches are fully off at ss, as it already did at 8 um. The trk pin load rises to about 45 fF, scaled by gate width from the 30 fF of the 8 um version.
