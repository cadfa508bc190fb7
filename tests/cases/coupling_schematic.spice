* ============================================================================
* coupling_schematic.spice  two leaves in a row, for tests
* ============================================================================

.subckt pair IN OUT VDD VSS
XD IN MID VDD VSS drive
XL MID OUT VDD VSS load
.ends pair
