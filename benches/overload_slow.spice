* overload_slow : 1 MIP, 100 MIP, then 1 MIP once OUT has recovered, both signs, slow range
.include ../spice/channel.spice
.param range=1 qmip=0 qac=0 tcharge=10u tperiod=1 cdet=10p en_from=0 en_at=1u
.param polarity=1 mip=1.76239u
.include fixture.spice
xchan in out iref en range vdd 0 channel

* probe, overload, probe; 1 ns pulses with 0.2 ns edges as in the fixture
* The channel wakes from power-down at 1 us, as in use, and each probe starts
* from a settled baseline. Started at its operating point with EN high, the
* held Rf and Ri gates drift in ngspice (doc/notes/held-gates-operating-point.md).
Iover 0 charge_node PWL(
+ 0      0
+ 20u    0   20.0002u {polarity*mip}    20.001u {polarity*mip}     20.0012u 0
+ 40u    0   40.0002u {polarity*100*mip} 40.001u {polarity*100*mip} 40.0012u 0
+ 98.5u  0   98.5002u {polarity*mip}    98.501u {polarity*mip}     98.5012u 0)

.control
set wr_singlescale
set wr_vecnames
save v(out) i(vcharge)

tran 1n 99u 0 2n
wrdata overload_positive.txt v(out) i(vcharge)

alterparam polarity = -1
reset
tran 1n 99u 0 2n
wrdata overload_negative.txt v(out) i(vcharge)
.endc
.end
