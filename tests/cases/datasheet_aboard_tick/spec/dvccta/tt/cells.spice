* The cells of bench dvccta
