* Source and load around the filter: a 1 kohm differential source centred on the ADC's reference,
* which also reaches the vcm pin through 1 kohm, and the ADC's 2 pF sampling capacitor per side.
.subckt avelo_ports ref sp sn inp inn vcm outp outn
rvcm ref vcm 1k
rinp sp inp 500
rinn sn inn 500
cadc_p outp 0 2p
cadc_n outn 0 2p
.ends avelo_ports
