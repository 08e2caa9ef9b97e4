Blocks and interfaces
=====================

Each analog block is one subcircuit in ``circuits/``, named as the file.
The ports below are the subcircuit port order. Buses are written bit by bit,
most significant bit first (``coarse4`` to ``coarse0``). Supplies come last:
``vcc`` is the 1.5 V HBT supply, ``vdd`` the 1.2 V CMOS supply and ``vss`` the
common ground. The coil models of ``xfmr`` and ``tail_coil`` take the global
parameter ``lscale``.

==========  ============================================================================
Block       Ports
==========  ============================================================================
refbuf      ref_in ref clk78 vdd vss
tdc         start stop clk78 swap dither1 dither0 q24 ... q0 vdd vss
dco_core    col_p col_n base_p base_n vb en coarse4 ... coarse0 fine8 ... fine0 tail_top tail_bot vcc vdd vss
xfmr        p_p p_n p_ct s_p s_n s_ct vss
tail_coil   top bot vss
div2        in_p in_n out_p out_n ib en vcc vdd vss
cml2cmos    in_p in_n out ib en vcc vdd vss
div16       clk en out state7 ... state0 vdd vss
retime      ref d7 ... d0 q7 ... q0 vdd vss
bias        en vb vin_buf ib_div ib_c2c ib_buf ib_dac ib_cmp vcc vdd vss
outbuf      in_p in_n out_p out_n ib vin en trim_p trim_n vcc vdd vss
dcc_dac     code5 ... code0 iref trim_p trim_n vcc vdd vss
duty_det    in_p in_n det_p det_n vss
dcc_cmp     inp inn swap clk ib out vcc vdd vss
==========  ============================================================================

Signal conventions
------------------

Every logic input of an analog block (enables, codes, swap) is a 1.2 V CMOS
level and enters the block through a kit inverter inside it.

A larger ``coarse`` or ``fine`` code gives a higher DCO frequency.

The TDC compares the rising edge of ``stop`` (the divider output) with the
rising edge of ``start`` (the reference). With skew ``s = t_stop - t_start``,
arbiter ``q[k]`` reads 1 when ``s > (k - 12)·Δ``. The zero of ``(k - 12)·Δ``
holds for the tdc bench's reference edge, a 1.2 V peak-to-peak square with 100
ps edges through 50 Ω, and a slower edge, such as a sine, moves every
threshold. A late divider, and so a slow DCO, gives more ones. The logic
decodes the word as ``e = ones - 12.5`` steps and raises the fine code for a
positive ``e``. ``dither1`` and ``dither0`` delay the start edge inside the
TDC by their code times a quarter of Δ, so a dither code ``d`` lowers the
reading by ``d/4`` steps on average. The logic must add it back.

With ``swap`` high the TDC exchanges its inputs ahead of its latches, so the
divider edge takes the start path and its dither delay, and the reference the
stop path. The word then reads ``-(s + d·Δ/4)``, and the logic decodes it as
``e = -(ones - 12.5) - d/4``. The TDC's own offset keeps its sign in the word,
so it enters ``e`` with opposite signs in the two states. ``swap`` must change
only while ``clk78`` is high. The logic changes it just after the rising
``clk78`` edge at which it samples the word, which the TDC holds until the
next rising edge of ``start``.

``dcc_code`` is offset binary. Code 32 is zero trim, 63 is the largest
positive trim (31 LSB) and 0 the largest negative trim (32 LSB). A larger code
gives a larger duty cycle at ``clk_out_p``, measured as the share of the period
for which ``clk_out_p`` is above ``clk_out_n``. Each code bit steers its binary
current cell to ``trim_p`` when set and to ``trim_n`` when clear, and one
half-step cell always feeds ``trim_n``. The differential trim is therefore
``2·code − 64`` unit cells, monotonic over all 64 codes.

``dcc_cmp`` reads 1 when ``inp`` is above ``inn`` with ``swap`` low, and when
``inn`` is above ``inp`` with ``swap`` high.

Bias currents
-------------

Each ``ib_*`` output of ``bias`` sources 100 µA from ``vcc`` into a
diode-connected device (npn13G2 or nMOS) inside the block that it feeds, which
scales it by its own mirror ratio. The node sits between 0.6 V and 1.0 V.
``vin_buf`` is a bias voltage at a Vbe replica plus about 0.25 V for the
AC-coupled input of ``outbuf``, which draws only base current from it through
rppd resistors. The nMOS clock pair of ``div2`` is biased inside the block
from its tail mirror's reference. ``vb`` biases the DCO bases through the
centre tap of the transformer secondary.

The 2f0 tail coil sits outside ``dco_core`` with the transformer. Its ``top``
port takes the pair's common emitter (``tail_top``) and its ``bot`` port the
tail device's drain (``tail_bot``), which is bypassed by a cap_cmim inside the
core.

Logic outputs and blocks
------------------------

============  ==================================
Logic output  Blocks
============  ==================================
bias_en       bias
dco_en        dco_core
div_en        div2, cml2cmos, div16
buf_en        outbuf
coarse, fine  dco_core
dcc_code      dcc_dac
dcc_swap      dcc_cmp
tdc_swap      tdc
dither        tdc
============  ==================================

Registers
---------

The logic has eight 16-bit registers on its register port. A write takes
effect at the clock edge that samples ``reg_we``, and unlisted bits read 0.

=======  =========  =====================================================  ======
Address  Register   Contents                                               Reset
=======  =========  =====================================================  ======
0        control    bits below                                             0x003d
1        status     bits below, read only
2        coarse     coarse code in use (4:0); a write sets the manual code
3        fine       fine code in use (8:0); a write sets the manual code
4        gains      alpha in quarters (3:0), beta shift (7:4), K (15:8)    0x3083
5        lock       window in updates (7:0), threshold in quarter steps    0x0640
                    (13:8)
6        duty       DAC code (5:0), comparator swap (6), first search
                    result (13:8); a write sets the code
7        TDC error  last decoded error in quarter steps, signed, read only
=======  =========  =====================================================  ======

===  ===========  =====  ======================================================
Bit  Control      Reset  Function
===  ===========  =====  ======================================================
0    run          1      runs the band search and the loop; clear clears lock and lol
1    manual       0      takes the codes from registers 2 and 3 and the enables from bit 2
2    enable       1      powers the blocks up, through the sequencer unless manual
3    auto_relock  1      restarts the band search on lol
4    dcc_start    1      starts the duty calibration at lock, cleared when it ends
5    dither_on    1      runs the TDC start-edge dither
6    swap_on      0      toggles tdc_swap on every update
===  ===========  =====  ======================================================

Status bits: 0 lock, 1 lol, 2 cal_fail, 3 band_fail, 4 duty_fail,
5 integrator_edge (integrator within 16 LSB of either end while the loop
runs), 6 loop_active, 7 duty_busy, 8 sequence_ready.

With swap_on set, a conversion made with tdc_swap high is decoded as
−(w + d) and one made with it low as w + d, so a constant TDC offset enters
with opposite signs on alternate updates and averages out of the loop. Lock
then judges the mean of the last two errors against the threshold, and each
of the two must also lie within twice the threshold. Note that every write to
register 0 also writes bit 6. The swap is held off from reset, because with it
on the offset that it turns moves the two states' quantization grids apart
against the dither and cuts the small-signal bandwidth at the slow corner.
