# slot-tune: design notes

Each design failure met while building slot-tune, with its cause and fix. Figures name the run that
showed them; all are schematic simulations in ngspice 45 on the kit's models unless said otherwise.

## The switched array, its unit and drivers

1. **The kit's p-well-to-deep-n-well junction stopped the +10 dBm transient.** With `pw2dn` from the
   p-well straight to the ideal VDD, the driver and the array together stopped with "timestep too small"
   (troubled instance `xdpw`, or the supply's branch) at 0.3-15 ns into the tone; the array alone, with
   ideal G and CH sources, ran. Cause: the kit's diode has a series resistance of 9e-10 ohm per unit area,
   so its internal node sits on the ideal supply with a conductance of ~1e9 S; with the driver's nodes in
   the matrix the step control fails. Changing the integration method, gmin, pivot tolerances, rshunt,
   cshunt, KLU or a 1 ps step did not help (scratch runs). Fix: the deep n-well is its own node, reaching
   VDD through its estimated tap and sheet resistance (200 ohm, in the unit's estimated parasitics); the
   same scratch deck then ran through.
2. **A false operating point at ff, 85 C.** `array_ac` gave Cmax/Cmin 3.81 and a step error of 0.66 LSB
   at fast (C at code 0 above code 1 at -40 C, 1.62 V). Cause: the operating-point search landed on a
   point with the 16-unit bit's p-wells at 2.12 V (above VDD) and VOFF pulled from 1.09 to 1.46 V; no
   source in the circuit can hold a node there. Fix: the benches start each unit's p-well at VSS with
   `.nodeset` (where R_W holds it). `signoff sim ... array_ac --corner fast --samples 0` then gave
   Cmax/Cmin 4.68-4.82 and a step error of 0.0012 LSB.
3. **Slow turn-off of the channel nodes.** The channel-line pfet had its n-well on VDD; body effect left
   ~0.15 V of overdrive from VOFF. Fix: its n-well on VOFF.
4. **"u0 not positive" at ff, 85 C** for an nfet of W = 6 um drawn as 2 or 3 fingers (a model bin the
   kit does not cover well). Fix: one finger.
5. **VOFF and the channel lines rode the tone** by +/-0.4 V at +10 dBm: up to ~1 mA of RF returns through
   the off units' top channel resistors. Fix: MIM decoupling on VOFF (2 pF) and on each CH line in the driver.
6. **Each code's operating point depended on the previous code's** in the 32-code AC loop at ff, 85 C.
   Fix: `reset` before each code, and item 2.

## The reference

1. **The start-up could lock in a dead state at slow, cold**: the injector ran from VP into VN and pinned VP
   at VN (~53 nA). Fix: inject from VP to VSS.
2. **"u0 not positive" at ss, -40 C** for `pfet_01v8 W=4 L=1 nf=4`. Fix: 2 um fingers.
3. **A follower fed by a 0.25 uA replica charged its gate's 1.8 pF in ~10 us.** Fix: VOFF and VCM come
   from resistor strings with the replica inside.
4. **No deep n-well in bias_ref**: each lvt follower shares the substrate body with its replica, which
   keeps the kit's pw2dn junction (array item 1) out of this block.

## The logic

1. **The final code landed at edge 32, and at edge 33 if the synchronizer missed an edge** (second review
   of the plan, case 2). Fix: the sequencer resets to its second cycle and DRST is forced high by the
   synchronized reset, so release at edge 2 is t = 50 ns and the code is final at edge 31.
2. **Icarus 13's `$isunknown` returned 1 on known vectors** in the logic's bench. Fix: an XOR-reduction test.
