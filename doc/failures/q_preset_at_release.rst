Q current lost at release
=========================

With the fast amplitude path in place, ``vqn`` stayed near 25 mV for up to 30 us after release
and the integrator was 0.25 V below its preset (tuner at tt and at ss and 100 C, schematic).
The oscillator's detector was still charging its coupling capacitors from the supply ramp, so
its quiescent current sat above the reference detector's by more than the fast path's 5 %
margin, and the path held the Q current off. Its unwinding sink, a 0.42/20 nfet driven from
the supply, drew about 12 uA and emptied the 52 pF integrator within 2 us.

Each detector's gates are now tied to ``vtap`` in reset, the fast path is held off while
``rst_n`` is low, and the unwinding current is a 1 uA mirror of ``vtap``.

The fast path first pulled the steering gate ``ef`` low. That gate hangs on the error node
through the ripple resistor, so each firing drew about 6 uA out of the integrator through the
ripple and proportional resistors. The path now pulls ``vqn`` itself. In a master at ``vtn`` =
1.2 V (40 us transient at tt, schematic), the start-up peaks at 467 mVpp 2 us after release,
the path fires three times, and the amplitude stays within 325 mVpp +/- 10 % from 16 us.
