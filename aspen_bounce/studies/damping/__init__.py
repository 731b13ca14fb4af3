"""The damping-resistor trade study: a damped driver variant, its delay restored by size, bounce against N."""
