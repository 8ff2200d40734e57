Danvera main function, codes 21, 42 and 63
.control
set codes = ( 21 42 63 )
.endc
.include benches/amplifier.inc
.end
