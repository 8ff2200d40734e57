Danvera transfer and power, eight codes
.control
set codes = ( 0 4 8 15 16 32 48 63 )
set plates = ""
.endc
.include benches/amplifier.inc

XDUT vdd 0 clk b0 b1 b2 b3 b4 b5 rfout danvera
RLOAD rfout 0 50
.end
