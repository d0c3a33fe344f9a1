# Full-scale compression at ss

At ss the transfer compresses at full scale, and vtc_hd3 gives HD3 of -37.5 dBc at code 7. dt at vdiff = 0.4 V is 2.6% short of the line through dt at 0.3 V at code 7, and 3.7% short of twice dt at 0.2 V at code 10, the best code at ss. tt and ff are within 0.3%.

Part of the cause is the detector trip. It rises to 0.69 V at ss, while the low side starts at only 0.70 V there, so at full scale the low-side detector is close to its trip as soon as it is enabled. Lowering the trip helps only part of the way. With the detector load at 0.9 um the compression at code 10 is 1.9%, and at 0.8 um it is 1.3%, and the latest edge at ss moves out by 60 to 90 ps. Starting the ramp 40 ps later, so that the sampling switches are fully off first, left HD3 unchanged (-37.5 dBc). The remaining cause has not been found, and there is no fix yet.
