# VCO pair headroom at slow_cold

With both cross-coupled pairs DC-coupled to the tank, the NMOS gate-source voltage, the PMOS source-gate voltage and the tail drain had to fit in 1.08 V at -40 C. A VCO-only transient at slow_cold (plain ngspice, ideal bench bias) left the tail at 27 mV, drew 93 uA and never started. The NMOS pair gates are now AC-coupled from the opposite tank node (CC1, CC2) and biased at about 0.85 of vdd_vco (RD1, RD2, RG1, RG2), so the tail keeps about 0.2 V at slow_cold while the PMOS pair still sets the tank common mode.
