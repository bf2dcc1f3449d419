# ==========================================================================
# model/params.py: the loop's parameters, designed or read from block runs
# ==========================================================================
import dataclasses
import math

INF = math.inf

# ---- designed values (Architecture and budgets, sections Block diagram and Blocks) ----
FS       = 2e6          # clock, Hz
OSR      = 128
VREF     = 0.9          # differential reference = full scale, V
T_PHASE  = 240e-9       # phi2 length that the integrators settle in, s


@dataclasses.dataclass
class Params:
    # ---- loop coefficients: capacitor ratios ----
    a1:       float = 0.25      # Cs1/Ci1
    b1:       float = 0.25      # Cs1/Ci1 (input and DAC share Cs1)
    a2:       float = 0.5       # Cs2/Ci2
    b2:       float = 0.25      # Cd2/Ci2
    vref:     float = VREF
    fs:       float = FS
    t_phase:  float = T_PHASE

    # ---- capacitors, F: kT/C and feedback factors ----
    cs1:      float = 2e-12
    ci1:      float = 8e-12
    cs2:      float = 0.5e-12
    cd2:      float = 0.25e-12
    ci2:      float = 1e-12

    # ---- capacitor mismatch: relative sigma of one instance (one side) ----
    sig_cs1:  float = 0.0
    sig_ci1:  float = 0.0
    sig_cs2:  float = 0.0
    sig_cd2:  float = 0.0
    sig_ci2:  float = 0.0

    # ---- OTAs: DC gain (V/V), unity-gain frequency (Hz), differential slew (V/s) ----
    a0_1:     float = INF
    gbw_1:    float = INF
    sr_1:     float = INF
    a0_2:     float = INF
    gbw_2:    float = INF
    sr_2:     float = INF

    # ---- noise: kT/C at temp_c; OTA input-referred, differential ----
    temp_c:   float = 27.0
    ktc:      bool  = False
    vn_th_1:  float = 0.0       # white density, V/sqrt(Hz)
    vn_kf_1:  float = 0.0       # 1/f: density^2 = vn_kf/f, V^2
    vn_th_2:  float = 0.0
    vn_kf_2:  float = 0.0

    # ---- offsets, V, differential ----
    vos1:     float = 0.0       # first OTA after trim, input-referred
    cmp_vos:  float = 0.0       # comparator, at y2
    cmp_hyst: float = 0.0       # comparator, full width at y2

    @classmethod
    def nominal(cls):
        return cls()

    def replace(self, **kw):
        return dataclasses.replace(self, **kw)

    def quiet(self):
        """The same loop with no kT/C and no OTA noise (a transistor transient's devices are silent)."""
        return dataclasses.replace(self, ktc=False, vn_th_1=0.0, vn_kf_1=0.0, vn_th_2=0.0, vn_kf_2=0.0)

    def ideal(self):
        return (math.isinf(self.a0_1) and math.isinf(self.a0_2) and math.isinf(self.gbw_1)
                and math.isinf(self.gbw_2) and math.isinf(self.sr_1) and math.isinf(self.sr_2))
