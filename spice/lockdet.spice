.subckt lockdet d2 ref fb rst_b lock vdd vss

* The logic runs as its gate-level netlist in ngspice's event-driven simulator (lockdet_logic, built
* by make lockdet from the cell models in lockdet_cells.spice). The bridges switch at half of the
* block's own supply and drive lock between its rails, and no supply current is drawn.
emid mid vss vdd vss 0.5
ainputs [%vd(d2 mid) %vd(ref mid) %vd(fb mid) %vd(rst_b mid)] [d2_d ref_d fb_d rst_b_d] lockdet_adc
xlogic d2_d ref_d fb_d rst_b_d lock_d lockdet_logic
aoutput [lock_d] [lock_unit] lockdet_dac
bdrive lock vss v=v(lock_unit)*v(vdd,vss)

.model lockdet_adc adc_bridge in_low=0 in_high=0 rise_delay=1p fall_delay=1p
.model lockdet_dac dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=100p t_fall=100p

.ends
