"""lpf4, the fully differential fourth-order Butterworth Gm-C low-pass of the IF channel."""
