# phase_buffer: static current in power-down

The complementary input stage first shared one header and one footer between the two sides. With pdn high the clamps hold x high and y low, and the pbuf bench at tt drew 30 uW with the taps still toggling: current ran from the x clamp through the two input PMOS and the shared header node into the y clamp whenever both tap legs were low enough to turn the PMOS on.

Each side now has its own header and footer, so both ends of every input stack are open in power-down and the clamps see no path. The same bench reads 0.09 uW at tt with the output held at 0.1 mV.
