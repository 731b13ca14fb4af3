"""Liberty and switching-noise characterisation of the IHP SG13G2 IO pads."""
