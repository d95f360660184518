"""alrey-tripler product code: the harmonic extractor, the trim procedure, its ngspice back end."""
