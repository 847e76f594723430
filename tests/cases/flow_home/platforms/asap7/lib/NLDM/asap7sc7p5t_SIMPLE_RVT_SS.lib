library (asap7sc7p5t_SIMPLE_RVT_SS) { }
