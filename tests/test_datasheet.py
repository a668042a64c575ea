import pytest

from tools.datasheet import DataError, device_area_um2, number


def test_numbers_with_scale():
    assert number("2u") == pytest.approx(2e-6)
    assert number("36.5u") == pytest.approx(36.5e-6)
    assert number("1e-6") == pytest.approx(1e-6)
    with pytest.raises(DataError):
        number("two")


def test_area_of_a_small_netlist():
    text = """.subckt demo a b
xm1 a b 0 0 sg13_hv_nmos w=4u l=2u m=3 as=1p ad=1p ps=1u pd=1u $ 24 um2
xc1 a 0 cap_cmim w=10u l=5u ; 50 um2
xr1 a b 0 rppd w=0.5u l=100u
xq1 a a 0 0 npn13G2 Nx=1 selft=0
xbuf a b vdd 0 sg13g2_buf_2
.ends
"""
    assert device_area_um2(text) == pytest.approx(24 + 50 + 50 + 20)


def test_area_through_subcircuits_and_expressions():
    text = """.subckt top a
xd a b delay rs=52.1k
xd2 a c delay
.ends
.subckt delay a y rs=104.2k
xr a y 0 rppd w=0.5u l={rs/521*1e-6}
.ends
"""
    assert device_area_um2(text) == pytest.approx(0.5 * 100 + 0.5 * 200)


def test_missing_size_fails():
    with pytest.raises(DataError):
        device_area_um2(".subckt one a\nxm1 a b 0 0 sg13_hv_pmos l=1u\n.ends\n")
