# Bias helper fed from VCAS collapsed the cascode bases

## What was seen

The beta helper's collector was first fed from VCAS through 1 kohm, so that the helper would never see more than 0.6 VCC while the bias is disabled. With VCC already up and VDDL ramped afterwards (the VCC-first order of the start-up bench, ss, 2.375 V, 85 C), the helper turned on before the cascode follower had started. It drew its emitter current from VCAS, which at that moment is held only by the 117 and 176 kohm divider, and pulled VCAS from 1.43 V down to 0.5 V. The helper saturated with its base-collector junction forward by 0.8 V, and the transient stopped with "timestep too small" in the reference HBT.

## Cause

VCAS has no drive of its own until the nmos sinks of the cascode follower conduct and its pass device turns on. The helper's base is charged by the 250 uA reference copy within a few nanoseconds of the enable edge, so the helper wins the race.

## Fix

The helper's collector is fed from VCC through 2.4 kohm (xr_helper in the bias mirror). Its Vce is 0.70 to 1.18 V at every corner and supply while enabled. While disabled it carries no current, and its Vce is then the full supply, with its base held at VSS by xm_hold and its emitter at VSS through the 11 kohm bleed.

## How you can check it

Run the start-up bench at ss_hot. Every order must reach a bias_ratio within 0.8 to 1.2.
