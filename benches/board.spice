* board and mixer around the IP, for every bench

* M1's distributed gate resistance, Rsh Wf / (12 L nf) with both ends contacted, entered
* 1.3 times because its noise counts that much more inside the feedback loop. This is an
* estimate for the schematic, since the kit's models carry no gate resistance.
.subckt gate_resistance outside pin
.param sheet=48.2 finger=5 length=0.15 fingers=128
rgate outside pin {1.3*sheet*finger/(12*length*fingers)}
.ends gate_resistance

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
