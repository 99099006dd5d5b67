* overload_slow : 1 MIP, 100 MIP, then 1 MIP once OUT has recovered, both signs, slow range
.include ../spice/channel.spice
.param range=1 qmip=0 qac=0 tcharge=10u tperiod=1 cdet=10p en_from=1 en_at=1u
.param polarity=1 mip=1.76239u
.include fixture.spice
xchan in out iref en range vdd 0 channel

* probe, overload, probe; 1 ns pulses with 0.2 ns edges as in the fixture
Iover 0 charge_node PWL(
+ 0      0
+ 500n   0   500.2n {polarity*mip}      501n   {polarity*mip}      501.2n 0
+ 1.5u   0   1.5002u {polarity*100*mip} 1.501u {polarity*100*mip}  1.5012u 0
+ 60u    0   60.0002u {polarity*mip}    60.001u {polarity*mip}     60.0012u 0)

.control
set wr_singlescale
set wr_vecnames
save v(out) i(vcharge)

tran 1n 61u 0 2n
wrdata overload_positive.txt v(out) i(vcharge)

alterparam polarity = -1
reset
tran 1n 61u 0 2n
wrdata overload_negative.txt v(out) i(vcharge)
.endc
.end
