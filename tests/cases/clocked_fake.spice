* clocked_fake: a stand-in for the carry stage in tests of the setup and hold search
* Two integrators measure in ns how far the CI edge leads the CLK edge (CI rising, a setup) or trails it (CI
* falling, a hold). CO_N falls to fake_low of the supply once that distance reaches fake_bound ps, plus fake_step
* ps for a high B1, and CO stays at fake_high of the supply; the deck's global parameters steer both.

.param fake_bound=37.3 fake_step=0 fake_low=0.05 fake_high=1

.subckt clocked_fake A1 B1 A0 B0 CI A1_N B1_N A0_N B0_N CI_N CLK VGND VNB VPB VPWR CO CO_N
* 1 mA into 1 pF integrates to 1 V per ns; each integrand is zero before both edges and after them
blead 0 lead i = {time > 0 ? 1m * (v(CI) - v(CLK)) / vdd : 0}
clead lead 0 1p
rlead lead 0 1e12
btrail 0 trail i = {time > 0 ? 1m * (v(CI) + v(CLK) - vdd) / vdd : 0}
ctrail trail 0 1p
rtrail trail 0 1e12

* the distance in ps of the edge that CI made, and CO_N falling over its last 0.01 ps before the bound, so that
* the solver sees no step
bside side 0 v = {uramp((v(CI) - 0.45 * vdd) / (0.1 * vdd)) - uramp((v(CI) - 0.55 * vdd) / (0.1 * vdd))}
bdistance distance 0 v = {1000 * (v(side) * v(lead) + (1 - v(side)) * v(trail))}
bco_n CO_N VGND v = {vdd * (1 - (1 - fake_low) * (uramp((v(distance) - fake_bound - fake_step * u(v(B1) - vdd / 2))
+ / 0.01 + 1) - uramp((v(distance) - fake_bound - fake_step * u(v(B1) - vdd / 2)) / 0.01)))}
vco CO VGND {fake_high * vdd}
.ends clocked_fake
