# Restart of the fast-start window on a RANGE edge

## 1. Failing case

The `range_switch` bench switches RANGE with EN high and compares the 1 MIP pulse 2 us after the edge with a pulse 10 us after it. At tt, from the fast to the slow range, it gave 125.7 % with the first supply detector and 104.6 % after the detector was changed to vza. The reverse direction gave 0.02 % both times. The runs were made in a copy of the tree at commit f129caf with only the new biasgen, fixture, benches and measurement code added:

```
signoff sim signoff/channel.toml range_switch --corner tt --samples 0 -j 1 --out build/rs
```

## 2. Cause

The first run reached its operating point only through ngspice's transient fallback, and the supply detector then compared the divider with a VREF that was not settled. After the change to vza the operating point converged by gmin stepping, but the fast-to-slow case still failed.

The same deck rerun by hand with the preamplifier, replica and shaper nodes saved shows that, in the slow range and with fs high, the preamplifier output and vgf oscillate during the whole restarted window. The preamplifier output swings between 0.58 V and 0.74 V with a period near 100 ns, and vgf by about 10 mV, while IN stays at 0.646 V. The Rf and Ri gates are sampled at whatever phase the oscillation has when fs falls. In that run the Ri gate was held 53 mV under vgf and the Rf gate 35 mV under it, and the shaper output settled 90 mV low and recovered only through the DC restoration. With a maximum step of 1 ns instead of 0.5 ns the same deck sampled another phase and the output stayed within 7 mV, which is what an oscillation predicts.

## 3. Fix

Not fixed in biasgen, which only times the window. The loop that oscillates runs through the replica's vgf line, the precharge switches and the Rf gate divider on the preamplifier output, so it belongs to the replica servo's stability bench (`loop_replica`, slow range, fs high). Later runs gave 1.18 % in the failing direction at tt (with 3 pF on the VREF follower gate, since taken back) and 0.07 % with the final biasgen, but that is the phase at which the oscillation was sampled, not a cure:

```
signoff sim signoff/channel.toml range_switch --corner tt --samples 0 -j 1 --out build/G_rs_tt
```
