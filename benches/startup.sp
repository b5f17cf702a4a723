* dartrim startup: settling, the zero-TC sink on, after 10 us and 1 ms supply ramps and after an enable edge
.include startup_circuit.spice

.control
set modes = ( 1 )
.include startup_runs.spice
.endc
.end
