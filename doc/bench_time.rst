Bench CPU time
==============

Every bench prints its own CPU time (user and system, its simulator runs included) as its last line, and ``make
test`` ends with a table of those lines by bench and corner, read from build/signoff by ``python3 -m
lorgyrotank.cputime``. A deck bench reads the time of its own ngspice from /proc through a ``shell`` line,
because ngspice's rusage times its analyses alone and leaves out the reading of the netlist and the kit's models. The CI record in the README gives each bench's share of a
whole run.

A bench is cut only inside its own runs. No row, corner, sample or code is dropped, and each cut shows the
bench's figures before and after at every corner on the same design, equal within the resolution of each figure
(f0 0.05 %, Q 1 %, noise 1 %, the shift amplitude 2 %, a ring-down ratio 10 %). The times below are the
``cpu time`` lines of single ``signoff sim`` runs on a machine shared with other work, so they carry a few
percent of contention.

Shift search
------------

The shift bench searched the drive frequency at 4, 8, 16 and 32 mV and on, doubling the drive, until f0 had
moved by 1 %, and each phase run settled for a fixed 110 ns. It now starts at 32 mV, places each next drive
where the shift law through its points so far puts 1 % (a square law, with a fourth-power term once two points
exist), and stops at a simulated shift within 3 % of 1 %. Each phase run settles until the start transient of
the loaded tank, which decays with 2Q/w0, is down to a tenth of the phase tolerance (81 ns at a Q of 13). The
figure is taken from that point and its neighbour along the square law.

.. list-table:: Shift bench, ``signoff sim`` at each corner, before (7a1af4d) and after (the working tree committed as 470f8ab)
   :header-rows: 1

   * - corner
     - CPU before
     - CPU after
     - vin_1pct before
     - vin_1pct after
     - vout_1pct before
     - vout_1pct after
     - dynamic range before
     - dynamic range after
   * - tt
     - 332 s
     - 207 s
     - 56.43 mV
     - 57.61 mV
     - 24.94 mV
     - 25.58 mV
     - 35.07 dB
     - 35.29 dB
   * - ss_cold
     - 412 s
     - 209 s
     - 55.51 mV
     - 56.62 mV
     - 18.86 mV
     - 19.37 mV
     - 33.84 dB
     - 34.07 dB
   * - ss_hot
     - 488 s
     - 173 s
     - 72.34 mV
     - 72.68 mV
     - 23.48 mV
     - 23.67 mV
     - 35.03 dB
     - 35.10 dB
   * - ff_cold
     - 445 s
     - 117 s
     - 64.62 mV
     - 64.74 mV
     - 24.14 mV
     - 24.22 mV
     - 37.15 dB
     - 37.18 dB

At ss_hot, the slowest corner before, the 1 % amplitude moves by 0.5 %. At tt and ss_cold it moves by 2.1 and
2.0 %, because the old bench interpolated linearly between a drive and its double (at tt 31.65 mV for 0.317 %
and 63.30 mV for 1.189 %), which reads low on a law that grows as the square. The old bench's own two points,
joined along their power law, give 57.80 mV at tt and 56.9 mV at ss_cold, and the new bench's simulated runs
shift f0 by 1.000 % at 57.61 and 56.62 mV. The new figure is therefore the nearer one, and the old figure's
error was larger than the resolution. At the same drive of 31.68 mV at ss_cold the shift reads 0.34329 % with
the 110 ns settle and 0.34318 % with 81 ns. The whole bench went from 1677 to 706 CPU-s over the four corners.

Trim surveys and the unloaded scan
----------------------------------

ngspice-45 sets the circuit up again for every analysis and solves each ac's operating point from the nodesets,
so the op that the coarse and fine surveys and the unloaded scan ran ahead of their sweeps was never used. They
run none now. The surveys' data files and the trim bench's figures are byte-equal at all four corners (trim bench
before and after a2b2d1d, which d3788c1 carries unchanged), and the
scan's data files and the core bench's figures at ss_hot. A survey takes 28 Newton iterations fewer, about
0.5 CPU-s in a trim of about 15 CPU-s.

Tone burst from power-up
------------------------

The tone bench's one transient from power-up stepped its 3 us wait at T/50, about 65 000 steps that carry no
signal, and ran 25 cycles past the burst where the ring frequency is read over cycles 2 to 10. The wait is now
stepped at 1.4 T up to 20 cycles ahead of the burst, and T/50 holds from there to 11 cycles after it. ngspice sets
its step limit again when a stopped run resumes, so one run from power-up carries both limits: with
nostepsizelimit set, the limit up to the stop is (tstop - tstart) / 50, and after the stop the variable is unset
before the run resumes. The bench fails if any step after the first five run-in cycles is longer than T/50. The
3 us start is unchanged. The settle that the wait relies on is shown by a first run of the same deck up to the
burst and held over the run-in (design notes, ring-down read while the input stage settles).

.. list-table:: Tone bench, ``signoff sim`` at each corner, before (7a1af4d) and after (f444aac, whose tone bench 4cef294 carries unchanged)
   :header-rows: 1

   * - corner
     - CPU before
     - CPU after
     - burst_out before
     - burst_out after
     - ring f0 error before
     - ring f0 error after
     - settle after
   * - tt
     - 422 s
     - 48 s
     - 4.6231 mV
     - 4.6231 mV
     - 0.2127 %
     - 0.2126 %
     - 1.65 us
   * - ss_cold
     - 433 s
     - 47 s
     - 3.5970 mV
     - 3.5970 mV
     - 0.4759 %
     - 0.4758 %
     - 1.93 us
   * - ss_hot
     - 412 s
     - 48 s
     - 3.4176 mV
     - 3.4177 mV
     - 0.6174 %
     - 0.6173 %
     - 1.86 us
   * - ff_cold
     - 404 s
     - 46 s
     - 3.8386 mV
     - 3.8386 mV
     - 0.1552 %
     - 0.1553 %
     - 1.31 us

The ring frequency moves by at most 1.8 ppm and the burst amplitude by at most 0.001 %. At ss_cold, the slowest
corner before, the trim takes about 15 s, the settle run about 6 s and the run from power-up about 28 s.

Block benches of the model and the yield
----------------------------------------

The model bench builds its corner from block benches once, and the yield bench for the nominal and for 8
mismatch samples. Each code pair of res_core alone ran an op and then an ac, and ngspice solves the same
operating point again inside the ac, at 0.43 s each (at tt, ss_cold and ff_cold every one of them falls back to
gmin stepping). Each pair now runs the ac alone, with ``option keepopinfo``, and its device values and node
voltages are read from the ac's own operating-point plot. The bench fails if a pair's values were not read on
that plot. Every block deck saves only the vectors it reads, and the start-up transient of the core currents is
held to 10 ns steps instead of 1 ns, which still places 20 steps on the 200 ns supply ramp. On an ff_cold sample
deck all 130 896 printed values and every ratio file were bit-identical before and after.

.. list-table:: Yield and model benches, ``signoff sim``, before (7a1af4d) and after (9d76193, whose block benches b5f9ce0 carries unchanged)
   :header-rows: 1

   * - bench, corner
     - CPU before
     - CPU after
   * - yield, tt
     - 292 s
     - 152 s
   * - yield, ss_cold
     - 294 s
     - 160 s
   * - yield, ss_hot
     - 143 s
     - 91 s
   * - yield, ff_cold
     - 227 s
     - 128 s
   * - model, ss_cold
     - 65 s
     - 40 s

Every figure that the yield bench prints (195 at each corner, the block-bench figures of all nine decks among
them) and every figure of the model bench at ss_cold, its slowest corner, is equal before and after to all
printed digits, and the model bench's parameter, part, f0 table and damped-code files are byte-equal. The
yield figures are sigma of gm1 1.38, 1.67, 1.12 and 1.58 %, and trim_yield 100, 100, 100 and 0 % at tt, ss_cold,
ss_hot and ff_cold. About 30 s of each yield run is the 200 draws in Python.

Saved vectors
-------------

The transients of the benches and the trim's ac surveys saved every node of the chain, though each writes a few
vectors. They now save only the vectors they write. A nominal ff_cold ring-down and the coarse survey wrote
byte-equal data before and after, and the ring-down took 11 % less CPU time (759fd21).
