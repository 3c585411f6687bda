# Class-C output stage model and its fits
