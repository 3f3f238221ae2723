* piezo at resonance: 1 kohm as two halves, 1 nF across the chain input
* the source voltage is applied between A and B and floats in common mode
.subckt transducer A B INP INN
RSP A INP 500
RSN B INN 500
CSH INP INN 1n
.ends transducer

* converter sampling capacitors
.subckt adc_load OUTP OUTN
CLP OUTP 0 2p
CLN OUTN 0 2p
.ends adc_load
