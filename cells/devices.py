def junctions(width, fingers):
    """Drain and source areas and perimeters of the kit's symbols, W in um over nf fingers."""
    finger = width / fingers
    drains, sources = (fingers + 1) // 2, (fingers + 2) // 2
    return (f"ad={drains * finger * 0.29:.4g} as={sources * finger * 0.29:.4g} "
            f"pd={2 * drains * (finger + 0.29):.5g} ps={2 * sources * (finger + 0.29):.5g}")
