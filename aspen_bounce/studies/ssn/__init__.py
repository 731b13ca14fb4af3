"""The switching-noise study: N drivers on shared rails, the delay pushout and the checks."""
