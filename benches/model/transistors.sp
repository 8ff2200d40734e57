Danvera model: the whole amplifier at codes 8, 32 and 63, as the codes bench runs it
.control
set codes = ( 8 32 63 )
set plates = ""
.endc
.include benches/amplifier.inc

XDUT vdd 0 clk b0 b1 b2 b3 b4 b5 rfout danvera
RLOAD rfout 0 50
.end
