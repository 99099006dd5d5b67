# Extracted capacitance of the preamplifier input

## 1. Failing case

The merged netlist that `layout/extract.py` wrote held no capacitance at all on `in`. Magic's
own `.ext` file of the drawn core lists 14.6 fF from `in` to `fb` at the top level alone, and
the input device, the Rf units and the reset switches add more inside their cells. The channel
runs with `records/extracted.toml` therefore simulated Cf without its drawn wiring and the input
without its wiring to ground.

## 2. Cause

Each nfet cell from Magic's generator declares its guard ring as the cell's substrate. The Rf
units sit in the isolated p-well, whose guard ring is `in`, so `in` became a substrate node. When
ext2spice flattens the cells, it turns every capacitance between a substrate node and another
node into a capacitance from that other node to ground, and it drops the substrate node's own
capacitance. The 14.6 fF from `in` to `fb` thus appeared as part of `fb` to VSS. signoff's own
extraction behaves in the same way, so the `pex` check and `loop_preamp` in
`signoff/preamp.toml` see the same loss.

## 3. Fix

`layout/extract.py` now runs Magic twice. After `extract all` it rewrites the `.ext` file of
every cell whose nfet body is not VSS, so that the guard ring is an ordinary node and the cell
sits on the global substrate, and then runs ext2spice. The table below gives the largest
capacitances on `in` that the netlist now keeps (layout of section 4).

| Other node | Capacitance (fF) | Origin |
|------------|------------------|--------|
| drain      | 69               | input device, gate fingers to the drain columns |
| vss        | 146              | input device gate wiring and the input track |
| vref       | 15               | isolated p-well to the deep n-well ring |
| fb         | 8                | Cf fringe and the reset switches |
| vdd        | 4                | pfet reset switch |
| rfmid, gf  | 3 each           | Rf units |

The 15 fF to `vref` is the junction of the isolated p-well. The channel netlist carried it as a
15 fF capacitor (`cwrf`) for the schematic core, which the extracted channel counted twice
(0.15 % of the input node), so the capacitor was removed from `channel.spice` and the
`loop_replica` deck once every channel bench simulated the extracted core.

## 4. Consequences for the layout

With the input capacitances restored, `signoff sim records/extracted.toml pulse_fast pulse_slow
--corner tt,ss_cold,ff_hot --samples 0` gave 93.0 ns in the slow range at ss_cold (at most 90 ns)
and 30.4 ns in the fast range at ss_cold and 85 C (at most 30 ns). The gain at tt fell from
24.6 to 23.1 mV/MIP. Two changes were made.

- The `in` track now runs between two VSS tracks. Before, it lay next to the `fb` track, which
  alone gave 14.6 fF in parallel with Cf.
- Cf is 6.48 by 6.48 um (88 fF) in the schematic and the layout. With about 12 fF of drawn
  wiring from `in` to `fb`, `gf` and `rfmid`, the feedback capacitance of the drawn core is
  100 fF again. The schematic alone now runs with 88 fF.
