# Power grid of the small trim-register macro: Metal1 rails along the rows, vertical TopMetal1
# straps (the macro's VDD/VSS pins, for the tile to strap onto). No core ring.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -pitch {7.56} -offset {0} -followpins
add_pdn_stripe -grid {grid} -layer {TopMetal1} -width {2.2} -pitch {25.0} -offset {5.0}
add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
