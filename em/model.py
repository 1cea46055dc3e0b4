# ==============================================================================
# model.py  --  mesh and Palace configuration of one bus run
# ==============================================================================
# Run as: build/em/venv/bin/python em/model.py RUN [FOLDER]

import json
import os
import sys

from gds2palace import gds_reader, simulation_setup, stackup_reader, utilities

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------
STACKUP        = "SG13G2_FEM_200um.xml"
FREQUENCIES    = (12e9, 24e9, 36e9)
PORT_Z0        = 50
REFINED_CELL   = 2.0       # mesh at the conductors, um
MARGIN         = 50.0      # dielectric beyond the drawing, um
AIR_AROUND     = 50.0
MESH_MAX       = 70.0
CELLS_PER_WAVE = 10
# Via arrays merge into one block per array, with the stackup's fill-factor
# correction. The widest space in the cut is TopVia2's 1.06 um.
VIA_MERGE      = 1.1
# No mesh adaptation follows, so Palace's error estimate is only reported.
# Its projection solve at the default 1e-6 took 60% of each solve, so it
# runs loose here.
ESTIMATOR      = {"EstimatorTol": 1e-2, "EstimatorMaxIts": 50}


def main():
    if len(sys.argv) < 2:
        raise SystemExit("usage: model.py RUN [FOLDER]")
    run = sys.argv[1]
    folder = os.path.abspath(sys.argv[2] if len(sys.argv) > 2 else "build/em")
    gds = os.path.join(folder, "buses.gds")
    table = os.path.join(folder, "ports.json")
    for path in (gds, table):
        if not os.path.isfile(path):
            raise SystemExit(f"no {path}: run em/cut.py first")
    with open(table) as handle:
        entries = [entry for entry in json.load(handle)["ports"] if entry["run"] == run]
    if not entries:
        raise SystemExit(f"no ports for run {run} in {table}")

    # ports, the lead first
    ports = simulation_setup.all_simulation_ports()
    for number, entry in enumerate(entries, start=1):
        if entry["kind"] == "z":
            port = simulation_setup.simulation_port(
                portnumber=number, voltage=1, port_Z0=PORT_Z0, source_layernum=entry["layer"],
                from_layername=entry["lower"], to_layername=entry["metal"], direction="z")
        else:
            port = simulation_setup.simulation_port(
                portnumber=number, voltage=1, port_Z0=PORT_Z0, source_layernum=entry["layer"],
                target_layername=entry["metal"], direction=entry["kind"])
        ports.add_port(port)

    # geometry
    stackup = utilities.get_stackup_path(STACKUP)
    materials_list, dielectrics_list, metals_list = stackup_reader.read_substrate(stackup)
    layernumbers = metals_list.getlayernumbers()
    layernumbers.extend(ports.portlayers)
    allpolygons = gds_reader.read_gds(gds, layernumbers, purposelist=[0], metals_list=metals_list,
                                      preprocess=True, merge_polygon_size=VIA_MERGE)

    # mesh and configuration
    name = f"buses_{run}"
    settings = {
        "unit":                     1e-6,
        "margin":                   MARGIN,
        "air_around":               AIR_AROUND,
        "fpoint":                   list(FREQUENCIES),
        "adaptive_sweep":           False,
        "refined_cellsize":         REFINED_CELL,
        "cells_per_wavelength":     CELLS_PER_WAVE,
        "meshsize_max":             MESH_MAX,
        "adaptive_mesh_iterations": 0,
        "no_gui":                   True,
        "simulation_ports":         ports,
        "materials_list":           materials_list,
        "dielectrics_list":         dielectrics_list,
        "metals_list":              metals_list,
        "layernumbers":             layernumbers,
        "allpolygons":              allpolygons,
        "sim_path":                 utilities.create_sim_path(folder, name),
        "model_basename":           name,
    }
    config, data = simulation_setup.create_palace(ports.all_active_excitations(), settings)
    with open(config) as handle:
        palace = json.load(handle)
    palace["Solver"]["Linear"].update(ESTIMATOR)
    with open(config, "w") as handle:
        json.dump(palace, handle, indent=2)
    with open(os.path.join(os.path.dirname(os.path.abspath(config)), "ports.json"), "w") as handle:
        json.dump({"generator": "em/model.py", "run": run, "ports": entries}, handle, indent=1)
    print("config", config)
    print("data", data)


if __name__ == "__main__":
    main()
