# Linearity with the resistors on their own wells

## 1. Failing case

Once Rf, Ri and the replica copies sat in isolated p-wells, linearity_fast rose from 2.7 % to
10.4 % at tt and linearity_slow to 63 %
(`signoff sim signoff/channel.toml linearity_fast --corner tt --samples 0`).

## 2. Cause

The Ri well was tied to the shaper input, so the body followed the signal on one terminal
while the other (`mid`, on Ci) stayed put, and the threshold of every Ri unit moved with the
swing. Swapping the ties showed it: Ri on VSS gave 1.4 %, Rf on VSS with Ri on the input gave
14.8 %. The Rf gate divider also still followed 0.42 of the output swing, a ratio chosen to
cancel the body effect of Rf, which no longer exists.

## 3. Fix

The Ri well is tied to `mid`, the side of Ci, and the Rf gate divider follows half of the
output swing (eight units on each side). linearity_fast is 0.52 %, 0.63 % and 0.57 % and
linearity_slow 3.2 %, 4.7 % and 1.3 % at tt, ss_cold and ff_hot on the schematic. With the
junction as a plain capacitor on `mid` the operating point converges; it failed with the
kit's pw2dn diode there. On the extracted core the parasitics of the held node shift the
ratio: ten and six units gave linearity_slow 1.0 % at tt, and eight and six 8 %, so the
drawn core will need its own count (signoff/pending).
