"""quorumcells: Python device PCells and the qc12t SKY130 standard-cell library."""
