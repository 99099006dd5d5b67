# Isolated p-well junctions in transient runs

## 1. Failing case

With the Rf and Ri p-well junctions written as the kit's
`sky130_fd_pr__model__parasitic__diode_pw2dn`, a 0.6 us transient of the channel at tt took
150 s with the Rf well alone and 275 s with both wells, against 15 s without them. The
operating point also failed to converge with the Ri well tied to `mid`.

## 2. Cause

The slow-down follows the pw2dn model itself: the deep n-well to substrate diode (ps2dn) left
the run time unchanged, and the pw2dn junction slowed the run with Gear integration too. The
`mid` node of the shaper is held only by Ri and Ci, and a body terminal there made the DC
solution hard to find.

## 3. Fix

Each p-well junction is its capacitance at 0.25 V of reverse bias, worked out from the kit's
pw2dn area and perimeter terms (15 fF for the Rf well, 20 fF for the Ri well), and is listed
beside the wire-load estimates. The deep n-well to substrate junctions stay kit diodes. With
the junction as a capacitor the Ri well ties to `mid` and the operating point converges (see
wells-linearity.md).
