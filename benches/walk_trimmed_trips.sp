Whole receiver trip point at each trim code, trim mode, for the trimmed walk

.param vdd=1.8
.include "@HEADER@"
.include "@NETLIST@"
.include "@STDCELLS@"
.include "@SHARED@"
.csparam vdd_level={vdd}

.control
set num_threads=1
set level = "$&vdd_level"
set sweep_source = idrive
set span = 0.25u
set coarse = 0.05u
* Seven halvings resolve about 40 uV, a tenth of a step, which is all the code needs.
set halvings = 7
set input_p = xrx.out
set input_n = xrx.ref
set output_p = xrx.p2p
set output_n = xrx.p2n
.endc
.include "@SWEEP@"
.end
