core decision time at 10 mV overdrive
* the core's own deck: latch, replica, ladder and OTA come from their schematics
.include design/latch.sp
.include design/replica.sp
.include design/ladder.sp
.include design/ota.sp
.include benches/decision_circuit.inc
.include benches/decision_search.inc
.end
