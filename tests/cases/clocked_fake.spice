* clocked_fake: a stand-in for the carry stage in tests of the setup and hold search
* CO_N falls to fake_low of the supply once the searched time shift (ps) reaches fake_bound plus fake_step for a
* high B1, and CO stays at fake_high of the supply; the deck's global parameters steer both.

.param fake_bound=37.3 fake_step=0 fake_low=0.05 fake_high=1

.subckt clocked_fake A1 B1 A0 B0 CI A1_N B1_N A0_N B0_N CI_N CLK VGND VNB VPB VPWR CO CO_N
vco_n CO_N VGND {shift >= fake_bound + fake_step * level_b1 ? fake_low * vdd : vdd}
vco CO VGND {fake_high * vdd}
.ends clocked_fake
