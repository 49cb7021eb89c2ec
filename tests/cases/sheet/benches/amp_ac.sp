* amplifier loop gain

xcore vdd 0 pbias pcasc ve1 ve8
+ core
xamp vdd 0 vcm inn out nbias ncasc pbias pcasc amp   ; the loop under test
* xother a b core

.control
ac dec 20 100 1g
.endc
.end
