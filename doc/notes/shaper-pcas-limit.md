# Shaper pcas raised too far

## 1. Case

With the cascodes xmpc1 and xmpc2 at 60 um, the pcas diode xmpcd was widened from 5 to 7 um to give the output more positive swing at ff, 1.62 V, 85 C. The slow-range deviation rose from 4.27 % to 4.44 % (probe deck of the linearity_slow bench at that corner, without the kit's compatibility mode, doc/notes/shaper-low-supply-swing.md).

## 2. Cause

At 7 um the top source xmtop2 kept 0.072 V over its saturation voltage at rest, and f2 rises by a few tens of mV at the positive peak as the cascode current grows. The top source then lost output resistance before the cascode ran out of room, so the extra swing went to the wrong device.

## 3. Fix

The top sources were widened to 252 um, with the input mirror scaled to keep every current, and xmpcd was set to 6 um. The top sources now keep about 0.1 V over saturation at every corner.
