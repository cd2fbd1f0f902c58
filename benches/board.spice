* board and mixer around the IP, for every bench

* 50 ohm source and the board's 15 pF DC block
.subckt board_input source pin noisy=1
rsource source board 50 noisy={noisy}
cblock board pin 15p
.ends board_input

* mixer input behind its own DC block
.subckt mixer_load rfout mix noisy=1
cblock rfout mix 5p
rinput mix 0 1k noisy={noisy}
cinput mix 0 70f
.ends mixer_load

* mixer input returned to the IP's VSS rather than the board's ground, because the mixer sits on the
* integrator's die and its return does not pass the VSS bonds
.subckt mixer_load_on_die rfout mix vss noisy=1
cblock rfout mix 5p
rinput mix vss 1k noisy={noisy}
cinput mix vss 70f
.ends mixer_load_on_die

* the integrator's package between the board supply and the IP's VDD and VSS, with 1 nH and 0.1 ohm
* on VDD and 0.25 nH on VSS, four bonds or down-bonds in parallel. The 200 fF pads go to the board's
* ground because the die sits on the grounded paddle.
.subckt package board_vdd board_vss vdd vss
lvdd board_vdd vdd_bond 1n
rvdd vdd_bond vdd 0.1
lvss board_vss vss 0.25n
cvdd vdd board_vss 200f
cvss vss board_vss 200f
.ends package
