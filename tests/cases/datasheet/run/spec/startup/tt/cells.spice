* The cells of bench startup
* bias_core
