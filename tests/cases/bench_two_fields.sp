* =============================================================================
* bench_two_fields.sp   bench template with two fields
* =============================================================================

vdd  vdd 0 {vdd}

.control
@@CODES@@
print @@FIGURE@@
.endc
.end
