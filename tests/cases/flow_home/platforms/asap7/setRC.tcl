set_layer_rc -layer M1 -resistance 7.04175E-02 -capacitance 1e-10
