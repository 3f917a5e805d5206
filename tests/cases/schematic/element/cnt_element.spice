* ---------------------------------------------------------------------------
* cnt_element.spice     an element that is no subcircuit instance
* ---------------------------------------------------------------------------

.subckt cnt_element a vss
R1    a vss 1k
.ends cnt_element
