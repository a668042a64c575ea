"""Product conversion of tsmon codes to degrees and volts."""
