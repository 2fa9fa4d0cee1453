* Legook transmitter, carrier output against the trim code
.control
set codes = ( 31 16 8 0 )
.endc
.include $ROOT/benches/trim_run.inc
.end
