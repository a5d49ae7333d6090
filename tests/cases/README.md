# tests/cases

Test inputs the project writes itself. The current tests generate theirs at test time
(planted faults from the real netlist and table, synthetic edge sequences for the
phase-noise routine) into pytest temporary folders, so nothing large is committed here.
