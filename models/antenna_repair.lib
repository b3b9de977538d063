* antenna diode repair for ngspice 45 transients
*------------------------------------------------------------------------------
* antenna_repair.lib       tt = 0 on the darea and dperim cards
*------------------------------------------------------------------------------
*
* The kit's darea and dperim cards carry tt = 0.7 us. ngspice 45 derives a
* negative breakdown voltage from bv, ibv and nbv, so the breakdown branch
* covers the whole reverse range and the current steps at 3 vt reverse bias.
* The diffusion charge steps with it and transients through zero bias stall
* (clampcap architecture, section 9). ngspice keeps the first definition of a
* model card, so a second card would be ignored; altermod in a .control block
* of its own runs before the deck's analyses and changes nothing else.

.control
altermod @darea[tt]=0
altermod @dperim[tt]=0
.endc
