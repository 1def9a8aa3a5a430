# Design notes

Each entry is a failure met while the first cut was built, with its cause and the fix.
Figures here are schematic simulations at the corner named.

## Bias and references

- The start-up pull-up of bias_cgm (0.5/50 um) drew 0.9 uA once the core ran. A 0.3/100 um
  device draws 0.3 uA.
- A cascode-bias diode at 1/2.4 of the cascode W/L left 0.32 V across the mirror devices.
  A W/L ratio of 1/4 leaves 0.46 V at tt.
- A bare diode cannot hold VCMZ and VZPRE under the EN-low hold current, because its 1/gm is
  about 32 kOhm. Each output got a two-stage follower, which moves it by under 1 mV at 5 uA.
  This costs current, so vcm_ref draws 24.5 uA against the 15 uA of the plan.
- The follower's phase margin read from a closed-loop T/(1 - T) estimate was 76 degrees where
  the broken loop gave 87. The pair's common-mode path through its well capacitance spoils the
  estimate, so the margin is taken from a broken loop.
- A series rppd placed in the follower's feedback for two-node injection coupled the two
  nodes both ways and made the result meaningless. It was removed.
- In the rm_return bench the test copies shared vcmz and vc, so 1 A test currents coupled
  through gate capacitance and gave an output resistance of 2.9 kOhm. The copies now take
  their own stiff VCMZ and V_C.
- An ngspice vector named `lt` is parsed as an operator and was renamed.
- The rm_return servo had 60.2 degrees of margin at ss_cold with 3 pF of compensation. With
  4 pF it has 65.8 degrees.
