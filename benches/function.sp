Danvera main function, codes 21, 42 and 63
.control
set codes = ( 21 42 63 )
set plates = ""
.endc
.include benches/amplifier.inc

XDUT vdd 0 clk b0 b1 b2 b3 b4 b5 rfout danvera
RLOAD rfout 0 50
.end
