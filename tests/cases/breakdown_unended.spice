* a top level whose subcircuit is never closed
.subckt sc_converter VIN VSS VOUT VREF PD CLK VLOGIC
xbias VIN VSS PD vlp vlc bias
