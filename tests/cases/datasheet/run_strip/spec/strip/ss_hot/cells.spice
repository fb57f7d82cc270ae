* The cells of bench strip
* rx_channel, extracted by Magic
