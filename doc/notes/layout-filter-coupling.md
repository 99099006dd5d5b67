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
is 1.13 us with the extracted core. At ff_hot it was still 2.015 us, because `pbias` took a
1.5 mV step when fs fell (`signoff sim records/extracted.toml bias_wakeup --corner ff_hot
--samples 0`).

## 4. Step at ff_hot

The 20 fF from `pbias` to the folding node do not cause the step. The folding node moves by
only 5 mV when fs falls. The step came from 23.5 fF between the fast-start node `pfast` and the
`fsb` track, which ran next to it in the channel. The fsb edge lifted `pfast` while the switch
to `pbias` was still closing and pushed about 10 fC into `pbias`. With that capacitance removed
from the extracted netlist by hand, the step fell to 0.1 mV. A pair of VDD tracks around `pfast`
brought the coupling down to 1.9 fF and the figure to 1.14 us at ff_hot. The fast-start copy and
`pfast` were later removed for the mismatch row (preamp-fast-start-mismatch.md). With the final
core the figure is 1.02 and 1.01 us at ff_hot, where `vgf` settles last.
