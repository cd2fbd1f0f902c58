series resistor between two 50 ohm ports
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
V2 p2 0 dc 0 ac 1 portnum 2 z0 50
R1 p1 p2 50
.sp dec 20 1e7 3e10
.control
run
set wr_singlescale
set wr_vecnames
wrdata sparams.txt S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
