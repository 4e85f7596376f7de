# supply nets
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VDD} -pin_pattern {^VDDPE$}
add_global_connection -net {VDD} -pin_pattern {^VDDCE$}
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
add_global_connection -net {VSS} -pin_pattern {^VSSE$}
global_connect
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# The stock ring and straps do not fit a core this small (PDN-0185), so rails and TopMetal1
# straps are used alone. The straps reach the die edge and carry the supply pins.
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -followpins
add_pdn_stripe -grid {grid} -layer {TopMetal1} -width {2.2} -pitch {15.0} -offset {4.0} \
  -extend_to_boundary
add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
