# Preamplifier: bias filters at wake-up

## 1. Slow source gate after enable

The source gate pbias settled 5.5 us after EN at typical. Its filter was
shorted by an NMOS switch while fs was high, but pbias starts at VDD, where
that switch and the NMOS filter resistor are both off, so the 5 pF capacitor
was slewed by the 10 uA of the pref branch alone. A tenfold copy of the pref
branch (xmpfs, xmpbf) now drives pbias while fs is high, and the filter was
lengthened to four resistor units (about 3 us) for noise. The copy uses `m=10`
instances of the xmpb and xmpref geometry. A fingered copy (W=10, nf=10) aimed
1.7 mV low at ff_hot and 2.2 mV high at ss_cold, which the long filter then
took several microseconds to remove. The copy was later replaced by a pref
branch of ten units that slews pbias itself (preamp-fast-start-mismatch.md).

## 2. Leakage into the long filter

With 600 kOhm between pref and pbias, about 3 nA of off-state current at
ff_hot held pbias 1.8 mV above pref. The current came from a PMOS switch
between the released fast-start node (near VDD) and pbias. That switch is now
an NMOS with a half-size dummy, and the pbias power-down clamp has L = 0.5 um.

## 3. Noise of the cascode gates

Raising the icas generator to 20 uA and halving its decoupling raised the ENC
from 911 e to 951 e. Noise on icas reaches the input through the gate-drain
capacitance of the input device, which acts as a series source into the
input node. Both cascode gates (icas, pcas) now sit behind a MOS resistor and a
MIM capacitor, bypassed while fs is high. The ENC at typical fell to about
775 e.

## 4. Sink gate switch at ss_cold

A minimum-width switch between nbias and nsink (W = 0.42 um) left nsink 5 mV
low at the end of fs at ss_cold, because with its source near 0.7 V the body
effect leaves almost no overdrive. The switch is now W = 4 um with a half-size
dummy on the nsink side.
