from sizing.drawn import WIRING, drawn_ring, split_fingers

SCHEMATIC = """\
.subckt sanderling_ring_stage VDD VSS VBP VBN IN OUT
+ swn=4u sl=0.3u sng=2
XSN s VBN VSS VSS sg13_lv_nmos w={swn} l={sl} ng={sng}   ; starver
XN OUT IN s VSS sg13_lv_nmos w=2u l=0.13u
.ends sanderling_ring_stage
.subckt sanderling_ring VDD VSS EN VBP VBN TAP
XHOLD N2 EN VDD VDD sg13_lv_pmos w=0.15u l=0.13u  ; hold
.ends sanderling_ring
"""


def test_fingers_split_with_shared_diffusions():
    line = split_fingers("XSN s VBN VSS VSS sg13_lv_nmos w={swn} l={sl} ng={sng}")
    assert "w={swn/sng} l={sl} m={sng}" in line and "ng=" not in line
    assert "as={swn/sng*(2*0.34u+(sng-1)*0.38u)/(2*sng)}" in line


def test_every_device_drawn_and_stage_wired(tmp_path):
    path = tmp_path / "ring.spice"
    path.write_text(SCHEMATIC)
    text = drawn_ring(path)
    devices = [line for line in text.splitlines() if line.startswith("X")]
    assert len(devices) == 3 and all(line.endswith("pre_layout=0") for line in devices)
    assert not any(";" in line for line in devices)
    stage = text[:text.index(".ends sanderling_ring_stage")]
    for node, value in WIRING.items():
        assert f"CW{node} {node} VSS {value:.3g}" in stage
    assert "CW" not in text[text.index(".subckt sanderling_ring "):]
