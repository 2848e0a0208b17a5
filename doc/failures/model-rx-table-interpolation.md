# Model: Rx table too sparse above 3 MHz

The first frequency run of the model (`make model-frequency`, tt) gave a full-wave average that rose from 63.21 mV at 5 MHz to 63.28 mV at 6.3 MHz and then fell again, while the transistors fall steadily.

The cause was the ccii's table of beta, Rx and alpha, which had points at 3, 5 and 10 MHz only, read linearly in log frequency. Above 1 MHz Rx turns inductive with a real part that goes negative in omega squared, so that abs(R_in + Rx) stays within 0.1 % of 1028 ohm up to 10 MHz. A straight line between the 5 and 10 MHz points takes the real part too low between them and raised the modelled X current by up to 0.4 %.

The ccii's model deck now prints the table at every megahertz from 4 to 10 MHz, and the model reads it linearly in frequency. abs(R_in + Rx) then follows the deck's own values between the points.
