current_design lockdet

# d2 at the ceiling of the VCO, which the ring can reach during acquisition
set period 1.67
create_clock -name d2 -period $period [get_ports d2]

# ref_in, fb and rst_b have no phase relation to d2, so their paths from the ports are cut. fb
# enters through a two-stage synchroniser and rst_b through one on its release. ref_in and fb also
# clock the two registers of the error pulse, which stay unclocked here, and the pulse is sampled
# through two stages. A budget on these paths would only make the flow size the synchronisers'
# first stages for a capture that is never certain.
set_input_delay 0 -clock d2 [get_ports {ref_in fb rst_b}]
set_false_path -from [get_ports {ref_in fb rst_b}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 [get_ports {ref_in fb rst_b}]

# lock is a level that changes once in many reference periods, and whatever reads it takes it
# through its own synchroniser, so it has no budget against d2 either
set_output_delay 0 -clock d2 [get_ports lock]
set_false_path -to [get_ports lock]
set_load 0.01 [get_ports lock]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
