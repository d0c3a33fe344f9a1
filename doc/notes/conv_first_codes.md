# First complete segment of the sine at tt

In the closing CI run the first conv segment at tt ended with every conversion valid, done 4.2 to 4.5 ns after the edge, but its eight codes (37, 31, 31, 36, 30, 42, 22, 47) sit closer to mid-scale than the ideal ones (32, 34, 26, 40, 20, 46, 15, 51). Near full scale the flash picks the bin next to the ideal one and the SAR saturates (47 for 51, 22 for 15), so the flash thresholds in the whole converter do not line up with the residue as they do in coarsesteps, where the coarse line and residue selector run alone from bench edges. The likely causes are the vtc's edge shapes into the coarse line and the shared bias lines of the whole core; this was seen as the session ended and is not yet traced. The SNDR row stays open until it is.
