comparator decision time at 10 mV overdrive
.include benches/decision_circuit.inc
.include benches/decision_search.inc
.end
