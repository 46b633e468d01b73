from pathlib import Path

SHOWN = ("ng", "gsw", "gdum", "x1", "xd", "x2")
COLOURS = {"ng": "red", "gsw": "tab:blue", "gdum": "tab:cyan", "x1": "tab:purple", "xd": "tab:olive",
           "x2": "tab:brown"}
REGION_COLOURS = {"memory": "#f4d6d6", "bias": "#d6e4f4", "drive": "#e2f0d6"}


def pyplot():
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot as plot

    return plot


def draw(floorplan, path, title=""):
    """Regions, cores, capacitors and the planned routes of the held gate, the switch gates and the boosted nodes."""
    plot = pyplot()
    from matplotlib.patches import Rectangle

    width = floorplan.box[2] - floorplan.box[0]
    height = floorplan.box[3] - floorplan.box[1]
    figure, axes = plot.subplots(figsize=(10, 10 * height / width + 0.8))

    def rectangle(area, **style):
        axes.add_patch(Rectangle((area[0], area[1]), area[2] - area[0], area[3] - area[1], **style))

    rectangle(floorplan.box, facecolor="none", edgecolor="black", linewidth=2)
    rectangle(floorplan.ring, facecolor="none", edgecolor="grey", linewidth=0.8, linestyle=":")
    for name, region in floorplan.regions.items():
        rectangle(region.box, facecolor=REGION_COLOURS.get(name, "#eeeeee"), edgecolor="black", linewidth=0.8)
        axes.text(region.box[0] + 0.3, region.box[3] - 0.3, f"{name} {region.area:.0f} um^2", va="top",
                  fontsize=9, weight="bold")
    for core in floorplan.cores.values():
        rectangle(core.box, facecolor="white", edgecolor="dimgrey", linewidth=0.8)
        axes.text((core.box[0] + core.box[2]) / 2, (core.box[1] + core.box[3]) / 2, core.name, ha="center",
                  va="center", fontsize=6, rotation=90 if core.box[3] - core.box[1] > core.box[2] - core.box[0] else 0)
    drive = floorplan.regions["drive"].box
    for low, high in floorplan.layout.pair_bands:
        rectangle((drive[0], drive[1] + low, drive[0] + floorplan.layout.width, drive[1] + high), facecolor="none",
                  edgecolor="dimgrey", linewidth=0.6, linestyle="--")
    for well in floorplan.layout.wells:
        area = (drive[0] + well.x, drive[1] + well.y, drive[0] + well.x + well.width, drive[1] + well.y + well.height)
        rectangle(area, facecolor="none", edgecolor=COLOURS.get(well.net, "grey"), linewidth=1.0)
        axes.text(area[0] + 0.2, area[1] + 0.2, f"{well.net} well", fontsize=6)
    for tile in floorplan.tiles:
        rectangle(tile.plate, facecolor="none", edgecolor="darkorange", linewidth=1.2, hatch="//", alpha=0.8)
        axes.text(tile.plate[0] + 0.2, tile.plate[3] - 0.2, f"{tile.name} {tile.top}/{tile.bottom}", va="top",
                  fontsize=6, color="darkorange")
    for route in floorplan.routes:
        if route.net not in SHOWN:
            continue
        for shape in route.shapes:
            rectangle(shape.box, facecolor=COLOURS[route.net], edgecolor=COLOURS[route.net], linewidth=0.8)
    for route in floorplan.routes:
        if route.net == "vss":
            for shape in route.shapes:
                rectangle(shape.box, facecolor="black", edgecolor="black", linewidth=0.3)
    handles = [Rectangle((0, 0), 1, 1, color=COLOURS[net]) for net in SHOWN]
    handles += [Rectangle((0, 0), 1, 1, facecolor="none", edgecolor="darkorange", hatch="//"),
                Rectangle((0, 0), 1, 1, color="black")]
    axes.legend(handles, list(SHOWN) + ["MIM plate", "vss shield and guard"], loc="upper center",
                bbox_to_anchor=(0.5, -0.04), ncol=8, fontsize=7, frameon=False)
    axes.set_xlim(floorplan.box[0] - 0.5, floorplan.box[2] + 0.5)
    axes.set_ylim(floorplan.box[1] - 0.5, floorplan.box[3] + 0.5)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(title or f"{floorplan.cell} floorplan, {width:.2f} by {height:.2f} um, {floorplan.area:.0f} um^2",
                   fontsize=10)
    figure.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=110)
    plot.close(figure)
    return path
