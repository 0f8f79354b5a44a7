from dataclasses import dataclass

from embias.layout.rules import Rules, load

# The platform's technology LEF pitches: Metal1 and Metal3 at 0.42 um, Metal2 and Metal4 at 0.48 um.
SITE_WIDTH = 480
HORIZONTAL_PITCH = 420
ROW_PITCHES = 12
# Magic reads p+ active in an NWell-over-nBuLay band of 2.28 um or less as a pnpMPA.
NWELL_BAND_MIN = 2400
RAIL_WIDTH = 440
VBN_TRACK = 4
VBP_TRACK = 10
RINGEND_SITES = 3
# The block flow's Metal4 straps, drawn at the Metal4 minimum width.
STRAP_WIDTH = 200


class TemplateError(Exception):
    pass


def snap_up(value, grid=5):
    return -(-value // grid) * grid


@dataclass(frozen=True)
class Slice:
    """EmbiasSite numbers in nm, each derived from the rule table."""

    rules: Rules
    height: int
    site: int
    ring_top: int
    iso_bottom: int
    iso_top: int
    nwell_bottom: int
    pmos_bottom: int
    pmos_top: int
    rail_half: int
    ringend_width: int

    def track_y(self, index):
        return index * HORIZONTAL_PITCH

    def vertical_track_x(self, index):
        return self.site // 2 + index * self.site

    @property
    def vbn_y(self):
        return self.track_y(VBN_TRACK)

    @property
    def vbp_y(self):
        return self.track_y(VBP_TRACK)

    @property
    def iso_height(self):
        return self.iso_top - self.iso_bottom

    @property
    def nwell_band(self):
        return self.height - self.nwell_bottom

    @property
    def stack_half(self):
        """Half the Metal2 of a strap's via stack along the track: the Metal2 minimum area over a strap."""
        return -(-round(self.rules["metaln_area"] * 1e6) // STRAP_WIDTH) // 2

    @property
    def via_floor(self):
        """Least distance from a row edge of a pin's Via1 centre that keeps M2.b to a strap's via stack."""
        return self.stack_half + self.rules.nm("metaln_space") + self.rules.nm("via1_size") // 2 \
            + self.rules.nm("metaln_endcap_via")


def build(rules=None, height=ROW_PITCHES * HORIZONTAL_PITCH, nwell_band=NWELL_BAND_MIN):
    rules = rules or load()
    ring_top = rules.nm("ring_width")
    iso_bottom = max(ring_top + rules.nm("nwell_space_iso_activ"), rules.nm("nbulay_enclose_iso_activ"))
    nwell_bottom = height - nwell_band
    iso_top = nwell_bottom - rules.nm("nwell_space_iso_activ")
    pmos_bottom = nwell_bottom + rules.nm("nwell_enclose_pactiv")
    # pSD stays half a pSD space from the row edge, so that mirrored rows keep pSD.b.
    pmos_top = height - snap_up(rules.nm("psd_space") // 2 + 1) - rules.nm("psd_enclose_pgate")
    ringend_width = snap_up(
        rules.nm("nbulay_enclose_iso_activ") - rules.nm("nwell_space_iso_activ")
        + rules.nm("nwell_width") // 2, SITE_WIDTH)
    ringend_width = max(ringend_width, RINGEND_SITES * SITE_WIDTH)
    slice_ = Slice(rules, height, SITE_WIDTH, ring_top, iso_bottom, iso_top, nwell_bottom,
                   pmos_bottom, pmos_top, RAIL_WIDTH // 2, ringend_width)
    check(slice_)
    return slice_


def check(s):
    if s.nwell_band < NWELL_BAND_MIN:
        raise TemplateError(f"PMOS NWell band {s.nwell_band / 1000} um is under {NWELL_BAND_MIN / 1000} um")
    if s.ring_top < s.rules.nm("nwell_width"):
        raise TemplateError("ring strip narrower than the NWell minimum")
    # An NMOS of the smallest width and its VBN tap must fit between the ring strip and the PMOS NWell.
    least_iso = 2 * s.rules.nm("activ_enclose_cont") + s.rules.nm("cont_size")
    if s.iso_height < least_iso:
        raise TemplateError(f"isolated region {s.iso_height / 1000} um cannot hold a contacted active")
    if s.pmos_top - s.pmos_bottom < least_iso:
        raise TemplateError("PMOS region cannot hold a contacted active")
    # Each body track must lie over the well that its taps reach.
    if not s.iso_bottom <= s.vbn_y <= s.iso_top:
        raise TemplateError("VBN track lies outside the isolated region")
    if not s.nwell_bottom <= s.vbp_y <= s.height - s.rail_half:
        raise TemplateError("VBP track lies outside the PMOS NWell band")
    if s.height % HORIZONTAL_PITCH:
        raise TemplateError("slice height is not a whole number of Metal1 pitches")
