# Model agreement at tt on the drawn core

On the extracted core the typical loop locks in band 6 at 0.5721 V, and the real-number model follows the 40-cycle transistor run within 17.16 % of the step (limit 20 %), against 9.63 % on the schematic in band 5 at 0.4274 V (CI of 78a2412, loop bench at tt, extracted layout). The transistor run settles faster than the model: at cycles 8, 9 and 10 it reads 8.6, −1.2 and −8.8 ps where the model reads 23.4, 15.2 and 8.4 ps, and the transistor run undershoots to −21.0 ps at cycle 15 where the model reaches −16.6 ps at cycle 21.

The model's tank table holds three points a band (0.25, 0.55 and 0.85 V) and interpolates between them, which gives band 6 a slope of 170 MHz/V near the lock point. The loop bench's own settled runs read 201 MHz/V between 0.5645 and 0.5737 V and 181 MHz/V from 0.5721 to 0.6481 V, so the model's loop gain lies about 15 % under the transistor loop's there and its response is slower. The staggered varactor groups give Kvco a bump between the table's points that the schematic's lock point in band 5 did not sit on.

Nothing was changed. The row is met, and a denser tank table (five points a band) would cost about two thirds more of the model bench's oscillator runs, which CI runs nine times. It is the first lever if the agreement moves closer to 20 %.
