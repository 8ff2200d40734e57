Danvera transfer and power, eight codes
.control
set codes = ( 0 4 8 15 16 32 48 63 )
.endc
.include benches/amplifier.inc
.end
