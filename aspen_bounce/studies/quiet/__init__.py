"""The quiet-driver feed-through of the thesis's section 2.4."""
