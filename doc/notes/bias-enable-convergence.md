# Start-up transient failed to converge at enable

## What was seen

The start-up bench stopped with "timestep too small" in the reference HBT (xq_ref) or the helper (xq_helper) at the moment the bias enabled during a supply ramp. It happened in the VCC-first order at ss, 85 C and at tt with some step limits, and in the order with both supplies together at ss, 85 C once the other fixes were in. The first operating point at ff, -20 C also failed with the ramps starting from 10 mV, and ngspice fell back to a transient operating point.

## Cause

At the failing time point every HBT of the bias is off, with the reference's Vce within a millivolt of zero as the coupling of the mirror gate pulls the helper base a fraction of a millivolt below VSS. The failure went away when the quasi-saturation resistance (rci) of the two HBTs was removed from a scratch copy of the model, and also with a stricter pivot threshold or the KLU solver in some cases, so the Newton iteration is ill-conditioned there. The level shifter also let the bias linger half enabled for microseconds while BIAS_EN crossed its threshold on a slow VDDL ramp.

## Fix

1. xm_keep gives the enable level shifter 0.13 to 0.16 V of hysteresis, so the bias enables in one edge. The threshold for enabling is 0.74 to 0.89 V of BIAS_EN over the corners, below the 1.14 V that VDDL guarantees.
2. The start-up deck sets `.options method=gear maxord=1 pivrel=0.01`. With these the bench converged in all three orders at the four corners with step limits of 10, 20, 30 and 50 ns, and at both supply extremes with 20 ns. On the extracted core it also uses KLU, with which it converged at the four corners and the four crossings.
3. The ramps start from 1 mV, with which the first operating point converges at every corner.

## Attempts

| settings | result |
|---|---|
| second-order Gear, step limits 15 to 50 ns | failed at 30, 40 and 50 ns (ss, 85 C) and at 50 ns (tt) |
| second-order Gear with abstol, gmin, rshunt, pivrel, KLU or trapezoidal integration | each failed at least one of the cases tried |
| backward Euler alone | failed once, with both supplies together at ss, 85 C |
| backward Euler with pivrel=0.01 | converged in every case tried |

## Reading the overshoot

Backward Euler damps ringing, so the three ramp runs give only the bias ratio. The overshoot is read from a fourth run with both supplies already up, where the reference steps by 10% at 1.5 us, with second-order Gear integration and a step limit of 1 ns. The deck sets the option after `reset`, because `reset` restores the deck's own options; set before it, the option was silently undone and the run was still first order.

On a deliberately underdamped copy of the helper loop (the 0.94 pF compensation replaced by 1.5 fF and 100 pF added on VB), schematic, tt, 2.5 V, the step run read 12.8% of overshoot with first-order integration and 15.7% with second-order, which is why the step run is second order. The real design reads 0% with either, and its loop has 74 to 82 degrees of phase margin at the four corners (AC loop gain broken at the reference's base feed).
