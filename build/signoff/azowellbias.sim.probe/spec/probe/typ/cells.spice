* The cells of bench probe