# Filtered gates of the drawn preamplifier

## 1. Failing case

With the channel simulating the extracted preamplifier, bias_wakeup at ss_cold took 5.56 us
against 2 us, and the slowest node was the source gate `pbias` behind its 3 us filter
(`signoff sim signoff/channel.toml bias_wakeup --corner ss_cold --samples 0`). The schematic
gave 1.08 us.

## 2. Cause

The filtered gates ran on met3 tracks next to the fast-start lines and other switching nets in
the routing channel, and each edge at the end of the window left a few mV on the filter
capacitors, which then decayed with the filter's own time constant.

## 3. Fix

The held gate `gf` and the filtered gates `pbias`, `pcas`, `nsink`, `icas` and `ncas` run
between two tracks of the rail that their transistor's source sits on. bias_wakeup at ss_cold
is 1.13 us with the extracted core. At ff_hot it is still 2.015 us, because `pbias` takes a
1.5 mV step when fs falls, and the extracted netlist shows 20 fF from `pbias` to the folding
node. This is open in signoff/pending, and the channel rows stay on the schematic until it is
closed.
