/* A delay table whose third row falls from the fifth load to the sixth. */
cell_fall ("delay_template") {
    index_1 ("0.01, 0.1, 1.0");
    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032");
    values ("0.010, 0.012, 0.016, 0.024, 0.040, 0.072", \
            "0.020, 0.022, 0.026, 0.034, 0.050, 0.082", \
            "0.050, 0.052, 0.056, 0.064, 0.080, 0.079");
}
