"""Studies of what the package adds to the pads: switching noise, quiet-driver feed-through and skew."""
