"""Two groups of drivers launched dT apart, against the thesis's chapter 3."""
