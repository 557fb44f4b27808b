"""One module per primitive; each function takes parameters and returns a Primitive."""
