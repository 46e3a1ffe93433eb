# Detector operating point

## What was seen

With the cascode bias taken from an HBT diode whose base and collector sat on VCC, the operating point of the detector alone failed at ss with wcs passives and 2.625 V: gmin stepping and source stepping failed, then the transient operating point stopped with "timestep too small". The first Newton steps had driven that HBT's temperature to NaN. One mismatch sample of an earlier cut failed in the same way at tt.

## Fix

The cascode bias is now a diode-connected sg13_hv_pmos (xmcb) with an rppd below it, which gives the same VCAS, about 1 V below VCC. Replacing the HBT diode alone removed the failure, which is how it was found.

## Check

The operating point of the detector alone converged in every case that was run.

| models | VCC | runs | failed |
|---|---|---|---|
| tt, typical passives | 2.375, 2.5, 2.625 V | 3 | 0 |
| ss, wcs | 2.375, 2.625 V | 2 | 0 |
| ff, bcs | 2.375, 2.625 V | 2 | 0 |
| tt with mismatch, 40 seeds | 2.5 V | 40 | 0 |
| ss with mismatch, 40 seeds each | 2.375, 2.625 V | 80 | 0 |

The kit still prints its note about a NaN in the temperature limiting function for some of these runs, and dynamic gmin stepping then completes. Note that a failed operating point in ngspice falls back to a transient one silently, so a bench that fails to converge shows up as a run error, not as a wrong figure.
