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
