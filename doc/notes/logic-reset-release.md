# Release point of the reset test

The reset test first released rst_n at a random quarter slot in each mode. With the reset of the shadow register removed from a copy of elk_demux, it found unknown code bits at nsel 01, 10 and 11 but none at 00, because there load[0] came first after the release and wrote the shadow before path N-1 read it.

The test now releases rst_n a quarter slot after a frame edge in every mode. The first load edge after the release is then load[N-1], which reads the shadow register before anything is copied into it, and the same copy gave unknown bits in all four modes.
