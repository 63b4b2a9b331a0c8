# ==============================================================================
# datasheet.py    CACE datasheet runs with CACE or plain ngspice
# ==============================================================================

import concurrent.futures
import itertools
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from jolt_bias import JoltError, bench, kit, measure, schematic

ENGINES  = ("cace", "ngspice")
RESERVED = ("root", "DUT_path", "simpath", "filename", "N", "DUT_name", "templates", "PDK",
            "PDK_ROOT", "include_DUT", "netlist_source", "jobs", "random")
CACE_VERSION = "2.13.0"

_PLACEHOLDER = re.compile(r"CACE\\\{([^\\\}]+)\\\}")


class DatasheetError(JoltError):
    pass


# ------------------------------------------------------------------------------
# Datasheet file
# ------------------------------------------------------------------------------

def load(path) -> dict:
    """A CACE datasheet, checked for the fields that both engines read."""
    import yaml

    path = Path(path)
    try:
        sheet = yaml.safe_load(path.read_text())
    except OSError as error:
        raise DatasheetError(f"{path}: cannot be read ({error.strerror})") from None
    except yaml.YAMLError as error:
        raise DatasheetError(f"{path}: not YAML ({str(error).splitlines()[0]})") from None
    if not isinstance(sheet, dict):
        raise DatasheetError(f"{path}: not a datasheet")
    for key in ("name", "paths", "parameters", "default_conditions"):
        if key not in sheet:
            raise DatasheetError(f"{path}: no field {key}")
    if not isinstance(sheet["parameters"], dict) or not sheet["parameters"]:
        raise DatasheetError(f"{path}: no parameters")
    for name, param in sheet["parameters"].items():
        if (not isinstance(param, dict) or not isinstance(param.get("tool"), (dict, str))
                or not param["tool"]):
            raise DatasheetError(f"{path}: parameter {name} has no tool")
        if not isinstance(param.get("spec"), dict) or not param["spec"]:
            raise DatasheetError(f"{path}: parameter {name} has no spec")
        tool, config = tool_of(param)
        if tool == "ngspice":
            if not isinstance(config, dict) or "template" not in config or "variables" not in config:
                raise DatasheetError(f"{path}: parameter {name} has no template or no variables")
            results = list(config["variables"]) + list(config.get("script_variables") or [])
            unknown = [key for key in param["spec"] if key not in results]
            if unknown:
                raise DatasheetError(f"{path}: parameter {name} judges {', '.join(unknown)}, "
                                     f"which its testbench does not print")
        elif tool != "magic_area":
            raise DatasheetError(f"{path}: parameter {name} uses unknown tool {tool}")
    sheet["_path"] = path.resolve()
    return sheet


def tool_of(param: dict) -> tuple[str, dict]:
    """A parameter's tool and its settings, for either way that CACE writes a tool."""
    tool = param["tool"]
    if isinstance(tool, str):
        return tool, {}
    if not tool:
        raise DatasheetError(f"parameter {param.get('name', param.get('display', '?'))} "
                             f"has no tool")
    return next(iter(tool.items()))


def root_of(sheet: dict) -> Path:
    return (sheet["_path"].parent / sheet["paths"].get("root", ".")).resolve()


def narrowed(sheet: dict, parameters=None, corners=None, temperatures=None,
             samples=None) -> dict:
    """A copy of the datasheet with fewer parameters, corners, temperatures or samples."""
    copy = json.loads(json.dumps({key: value for key, value in sheet.items()
                                  if not key.startswith("_")}))
    copy["_path"] = sheet["_path"]
    if parameters:
        unknown = [name for name in parameters if name not in copy["parameters"]]
        if unknown:
            raise DatasheetError(f"no parameter {', '.join(unknown)} in the datasheet")
        copy["parameters"] = {name: copy["parameters"][name] for name in parameters}
    left_out = []
    for key, param in copy["parameters"].items():
        conditions = param.setdefault("conditions", {})
        for name, wanted in (("corner", corners), ("temperature", temperatures)):
            if not wanted:
                continue
            known = conditions.get(name) or copy["default_conditions"].get(name, {})
            values = [value for value in known.get("enumerate", []) if str(value) in
                      [str(item) for item in wanted]]
            if not values:
                left_out.append(key)
                break
            conditions[name] = dict(known, enumerate=values)
        if samples and "iterations" in conditions:
            conditions["iterations"] = dict(conditions["iterations"],
                                            maximum=min(int(samples),
                                                        int(conditions["iterations"]["maximum"])))
    copy["_left_out"] = {key: copy["parameters"].pop(key) for key in left_out}
    if not copy["parameters"]:
        raise DatasheetError("no parameter is left at the corners and temperatures asked for")
    return copy


# ------------------------------------------------------------------------------
# Conditions
# ------------------------------------------------------------------------------

def condition_values(spec: dict) -> list:
    """The values of one condition, as CACE generates them."""
    if "enumerate" in spec:
        return list(spec["enumerate"])
    if spec.get("step") == "linear":
        low, high = float(spec["minimum"]), float(spec["maximum"])
        step = float(spec.get("stepsize", 1))
        count = int(round((high - low) / step)) + 1
        values = [low + step * index for index in range(count)]
        return [int(value) if value == int(value) else value for value in values]
    values = [spec[key] for key in ("minimum", "typical", "maximum") if key in spec]
    if not values:
        raise DatasheetError(f"condition {spec} has no values")
    return values


def template_conditions(text: str) -> list[str]:
    """Condition names that a testbench template uses, reserved names left out."""
    found = []
    for name in _PLACEHOLDER.findall(text):
        name = name.split("=")[0].split("|")[0]
        if name not in RESERVED and name not in found:
            found.append(name)
    return found


def condition_sets(sheet: dict, param: dict, names: list[str]) -> list[dict]:
    """Every combination of the conditions a template uses, the first varying fastest."""
    values = {}
    for name in names:
        spec = (param.get("conditions") or {}).get(name) or sheet["default_conditions"].get(name)
        if spec is None:
            raise DatasheetError(f"condition {name} is used by the testbench and defined nowhere")
        values[name] = condition_values(spec)
    combos = itertools.product(*[values[name] for name in reversed(names)])
    return [dict(zip(reversed(names), combo)) for combo in combos]


def substitute(text: str, values: dict) -> str:
    """The template with every CACE placeholder replaced; an unknown one fails."""
    def replace(found):
        name = found.group(1)
        if name not in values:
            raise DatasheetError(f"no value for CACE{{{name}}}")
        return str(values[name])
    return _PLACEHOLDER.sub(replace, text)


# ------------------------------------------------------------------------------
# Plain ngspice engine
# ------------------------------------------------------------------------------

def _primitive_symbol(sheet: dict, root: Path, folder: Path) -> None:
    symbol = root / sheet["paths"]["schematic"] / f"{sheet['name']}.sym"
    try:
        text = symbol.read_text()
    except OSError as error:
        raise DatasheetError(f"{symbol}: cannot be read ({error.strerror})") from None
    (folder / symbol.name).write_text(text.replace("type=subcircuit", "type=primitive"))


_FIGURES_CALL = re.compile(r"figures\.py\s+(\S+)\s+--case\s+(\S+)\s+--cell\s+(\S+)"
                           r"\s+--netlist\s+(\S+)")
_DATA_ARG = re.compile(r"--data\s+(\S+)")
_CONTROL_INCLUDE = re.compile(r"^\.include\s+(\S+\.ctl)\s*$", re.MULTILINE)


def solver_order(netlist_text: str) -> tuple[str, str, list]:
    """The bench, the case and the solver settings to try for one testbench
    netlist: the testbench's own options line first, then the settings of its
    case in the order that the sign-off runner tries them."""
    found = _FIGURES_CALL.search(netlist_text)
    if not found:
        raise DatasheetError("the testbench does not call benches/figures.py")
    bench_name, case = found.group(1), found.group(2)
    if case not in bench.BENCHES.get(bench_name, {}):
        raise DatasheetError(f"the testbench runs an unknown case {bench_name} {case}")
    lines = [line for line in netlist_text.splitlines() if line.startswith(".options ")]
    if len(lines) != 1:
        raise DatasheetError(f"the testbench has {len(lines)} .options lines, not one")
    order = [(lines[0], None, False)]
    for setting in bench.settings(case):
        if setting not in order:
            order.append(setting)
    return bench_name, case, order


def solver_texts(netlist_text: str, control: tuple | None, setting: tuple,
                 nodeset: str, where: Path | None = None) -> tuple[str, dict]:
    """The netlist and local control script of one solver setting.

    control is (included path, its text) of the testbench's control script, or
    None; a setting with a time step gets a copy of the control script in the
    run folder (where, if given, is its folder in the netlist's include line), its
    tran line limited to the step."""
    options, step, guided = setting
    lines = netlist_text.splitlines()
    index = next(i for i, line in enumerate(lines) if line.startswith(".options "))
    lines[index] = options + ("\n" + nodeset.rstrip("\n") if guided else "")
    text = "\n".join(lines) + "\n"
    files = {}
    if step is not None and control is not None and "\ntran " in control[1]:
        path, script = control
        name = Path(path).name
        files = bench.with_step({name: script}, step, name)
        local = (Path(where) / name).as_posix() if where is not None else name
        text = text.replace(f".include {path}\n", f".include {local}\n")
    return text, files


def simulate_settings(netlist: Path, command: list[str], env: dict, cwd: Path) -> tuple:
    """Runs one testbench netlist under each solver setting of solver_order in turn
    until one converges and gives its figures, as the sign-off runner does.

    The netlist file is rewritten for each setting, and a setting with a time step
    gets a copy of the control script beside it. A run that stops on convergence,
    or a zero-state run that figures.py refuses, counts as not converged; any other
    failure stops at once. Returns the index of the setting, its label and
    ngspice's output; the output of the last try goes into ngspice.out and the
    setting that converged into a file named setting, both beside the netlist.
    """
    netlist = Path(netlist)
    try:
        original = netlist.read_text()
    except OSError as error:
        raise DatasheetError(f"{netlist}: cannot be read ({error.strerror})") from None
    _, _, order = solver_order(original)
    call = _FIGURES_CALL.search(original)
    data_arg = _DATA_ARG.search(original, call.end())
    if not data_arg:
        raise DatasheetError(f"{netlist}: the testbench gives figures.py no --data file")
    data = Path(cwd) / data_arg.group(1)
    cell, dut = call.group(3), Path(call.group(4))
    try:
        block = measure.read_subckt(measure.flatten(dut.read_text(), cell), cell)
    except OSError as error:
        raise DatasheetError(f"{dut}: cannot be read ({error.strerror})") from None
    nodeset = bench.hbt_nodeset(block)
    include = _CONTROL_INCLUDE.search(original)
    control = None
    if include:
        try:
            control = (include.group(1), (Path(cwd) / include.group(1)).read_text())
        except OSError as error:
            raise DatasheetError(f"{include.group(1)}: cannot be read ({error.strerror})") \
                from None

    # As in the sign-off runner, a time step counts only where the testbench
    # runs a transient, so each distinct setting is run once.
    transient = control is not None and "\ntran " in control[1]
    tried, seen = [], set()
    for index, setting in enumerate(order):
        key = (setting[0], setting[1] if transient else None, setting[2])
        if key in seen:
            continue
        seen.add(key)
        text, files = solver_texts(original, control, setting, nodeset,
                                   netlist.parent.resolve())
        netlist.write_text(text)
        for name, script in files.items():
            (netlist.parent / name).write_text(script)
        data.unlink(missing_ok=True)
        try:
            result = subprocess.run(command + [str(netlist.resolve())], cwd=cwd,
                                    capture_output=True, text=True, env=env)
        except FileNotFoundError:
            raise DatasheetError(f"{command[0]} is not on PATH") from None
        output = result.stdout + result.stderr
        (netlist.parent / "ngspice.out").write_text(output)
        label = f"[{setting[0]}, step {key[1]}, nodeset {setting[2]}]"
        figures_line = next((line for line in output.splitlines()
                             if line.startswith("figures.py:")), None)
        if figures_line and "zero-state run refused" in figures_line:
            tried.append(f"{label} {figures_line}")
            continue
        problem = bench.run_problem(output, result.returncode)
        if isinstance(problem, bench.ConvergenceError):
            tried.append(f"{label} {problem}")
            continue
        if problem:
            raise DatasheetError(f"{netlist.parent}: {problem}")
        if not data.is_file():
            raise DatasheetError(f"{netlist.parent}: "
                                 f"{figures_line or 'the testbench printed no figure'}")
        (netlist.parent / "setting").write_text(f"{index} {label}\n")
        return index, label, output
    raise DatasheetError(f"{netlist.parent}: no solver setting converged: " + " | ".join(tried))


def run_one(sheet: dict, root: Path, template: Path, folder: Path, values: dict,
            dut: Path, process_kit) -> int:
    """One testbench run: substitute, netlist with xschem, then simulate under each
    solver setting in turn (simulate_settings). Returns the index of the setting
    that converged, in the order of solver_order."""
    folder.mkdir(parents=True, exist_ok=True)
    stem = template.stem
    (folder / "conditions.json").write_text(json.dumps(values, indent=1) + "\n")
    reserved = {"root": root.as_posix(), "DUT_path": dut.resolve().as_posix(),
                "simpath": folder.resolve().as_posix(), "filename": stem}
    substituted = folder / template.name
    substituted.write_text(substitute(template.read_text(), {**values, **reserved}))
    _primitive_symbol(sheet, root, folder)
    netlist = schematic.netlist(substituted, folder / f"{stem}.spice", folder / "xschem",
                                subcircuit=False)
    process_kit.write_spiceinit(folder)
    index, _, _ = simulate_settings(netlist, ["ngspice", "-b"], process_kit.ngspice_env(),
                                    folder)
    return index


def run_ngspice(sheet: dict, out: Path, jobs: int) -> dict:
    """Runs every parameter's testbenches with plain ngspice into out/parameters, and
    returns the failed runs' messages by parameter."""
    if shutil.which("ngspice") is None:
        raise DatasheetError("ngspice is not on PATH")
    if shutil.which("xschem") is None:
        raise DatasheetError("xschem is not on PATH, it netlists the testbenches")
    root = root_of(sheet)
    process_kit = kit.find()
    dut = schematic.netlist(root / sheet["paths"]["schematic"] / f"{sheet['name']}.sch",
                            out / "netlist" / f"{sheet['name']}.spice", out / "netlist" / "run")

    tasks = []
    for name, param in sheet["parameters"].items():
        tool, config = tool_of(param)
        if tool != "ngspice":
            continue
        template = root / sheet["paths"]["templates"] / config["template"]
        try:
            names = template_conditions(template.read_text())
        except OSError as error:
            raise DatasheetError(f"{template}: cannot be read ({error.strerror})") from None
        collate = config.get("collate")
        outer = [item for item in names if item != collate]
        sets = condition_sets(sheet, param, outer)
        inner = (condition_values((param.get("conditions") or {}).get(collate)
                                  or sheet["default_conditions"][collate]) if collate else [None])
        for index, values in enumerate(sets):
            for sample_index, sample in enumerate(inner):
                folder = out / "parameters" / name / f"run_{index}"
                run_values = dict(values, N=index)
                if collate:
                    folder = folder / f"run_{sample_index}"
                    run_values[collate] = sample
                tasks.append((name, template, folder, run_values))

    # Parameters of one testbench at the same conditions share one run, which
    # CACE repeats for each parameter.
    first, unique, shared = {}, [], []
    for name, template, folder, values in tasks:
        key = (str(template), json.dumps({k: v for k, v in values.items() if k != "N"},
                                         sort_keys=True))
        if key in first:
            shared.append((name, folder, first[key]))
        else:
            first[key] = folder
            unique.append((name, template, folder, values))

    failures, failed = {}, {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [(name, folder, pool.submit(run_one, sheet, root, template, folder, values,
                                              dut, process_kit))
                   for name, template, folder, values in unique]
        for name, folder, future in futures:
            try:
                future.result()
            except JoltError as error:
                failures.setdefault(name, []).append(str(error))
                failed[folder] = str(error)
    for name, folder, original in shared:
        if original in failed:
            failures.setdefault(name, []).append(failed[original])
            continue
        folder.mkdir(parents=True, exist_ok=True)
        for path in [original / "conditions.json", *original.glob("*.data")]:
            shutil.copyfile(path, folder / path.name)
        (folder / "shared").write_text(f"results of {os.path.relpath(original, folder)}\n")
    return failures


# ------------------------------------------------------------------------------
# CACE engine
# ------------------------------------------------------------------------------

def cace_command() -> list[str]:
    """The CACE command of this environment, or an error that names the other engine."""
    script = Path(sys.executable).parent / "cace"
    if script.is_file():
        return [str(script)]
    if shutil.which("cace"):
        return [shutil.which("cace")]
    raise DatasheetError(f"CACE is not installed (pip install cace=={CACE_VERSION}); "
                         f"run jolt-bias datasheet --engine ngspice instead")


def fallback_env(bin_dir: Path, env: dict) -> dict:
    """CACE's environment: a script named ngspice first on PATH that runs
    jolt_bias.solver_ngspice, so that CACE's runs fall back through the solver
    settings as the plain ngspice engine does, with the real ngspice named by
    JOLT_BIAS_NGSPICE."""
    real = shutil.which("ngspice", path=env.get("PATH"))
    if real is None:
        raise DatasheetError("ngspice is not on PATH")
    bin_dir.mkdir(parents=True, exist_ok=True)
    script = bin_dir / "ngspice"
    script.write_text("#!/bin/sh\n# written by jolt_bias.datasheet: ngspice with the solver "
                      "fallback, for CACE\n"
                      f"exec '{sys.executable}' -m jolt_bias.solver_ngspice \"$@\"\n")
    script.chmod(0o755)
    return dict(env, PATH=f"{bin_dir}{os.pathsep}{env.get('PATH', '')}",
                JOLT_BIAS_NGSPICE=real)


def run_cace(sheet: dict, out: Path, jobs: int) -> Path:
    """Runs CACE on a written copy of the datasheet and returns its run folder."""
    command = cace_command()
    root = root_of(sheet)
    out = out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    copy = {key: value for key, value in sheet.items() if not key.startswith("_")}
    copy["paths"] = dict(copy["paths"], root=os.path.relpath(root, out))
    sheet_path = out / f"{sheet['name']}.yaml"
    import yaml
    sheet_path.write_text(yaml.safe_dump(copy, sort_keys=False))
    runs = out / "runs"
    before = set(runs.glob("RUN_*")) if runs.is_dir() else set()
    result = subprocess.run(command + [str(sheet_path), "-s", "schematic", "--no-plot",
                                       "--no-progress-bar", "-j", str(jobs), "--nofail",
                                       "--run-path", str(runs)],
                            capture_output=True, text=True,
                            env=fallback_env(out / "bin", kit.find().ngspice_env()))
    (out / "cace.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise DatasheetError(f"CACE ended with status {result.returncode}, see {out / 'cace.log'}")
    made = sorted(set(runs.glob("RUN_*")) - before)
    if len(made) != 1:
        raise DatasheetError(f"CACE left {len(made)} new run folders in {runs}, expected one")
    return made[0]


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

def _conditions(folder: Path) -> dict:
    for name in ("conditions.json", "conditions.yaml"):
        path = folder / name
        if path.is_file():
            if name.endswith(".json"):
                return json.loads(path.read_text())
            import yaml
            return yaml.safe_load(path.read_text()) or {}
    raise DatasheetError(f"{folder}: no conditions file")


def _values(folder: Path, variables: list) -> dict:
    data = sorted(folder.glob("*.data"))
    if not data:
        for log in sorted(folder.glob("*.out")):
            reason = next((line for line in log.read_text().splitlines()
                           if line.startswith("figures.py:")), None)
            if reason:
                raise DatasheetError(f"{folder}: {reason}")
    if len(data) != 1:
        raise DatasheetError(f"{folder}: {len(data)} result files, expected one")
    words = data[0].read_text().split()
    named = [name for name in variables]
    if len(words) != len(named):
        raise DatasheetError(f"{data[0]}: {len(words)} values for {len(named)} variables")
    try:
        return {name: float(word) for name, word in zip(named, words) if name is not None}
    except ValueError:
        raise DatasheetError(f"{data[0]}: a value is not a number") from None


def _entries(config: dict, folder: Path) -> list:
    runs = sorted(folder.glob("run_*"), key=lambda path: int(path.name.split("_")[1]))
    if not runs:
        raise DatasheetError(f"{folder}: no runs")
    entries = []
    collate = config.get("collate")
    for run in runs:
        if collate:
            samples = sorted(run.glob("run_*"))
            if not samples:
                raise DatasheetError(f"{run}: no samples")
            values = [_values(sample, config["variables"]) for sample in samples]
            conditions = _conditions(samples[0])
            conditions.pop(collate, None)
            reduced = {"samples": len(values)}
            for figure in values[0]:
                for kind, value in measure.sample_statistics(
                        [item[figure] for item in values]).items():
                    reduced[f"{figure}_{kind}"] = value
            entries.append((conditions, reduced))
        else:
            entries.append((_conditions(run), _values(run, config["variables"])))
    return entries


def collect(sheet: dict, parameters_dir: Path, failures=None) -> tuple[dict, dict]:
    """Each parameter's runs as (conditions, results) pairs, Monte Carlo runs reduced,
    and the reason why each parameter that has no results has none."""
    found, errors = {}, {}
    for name, param in sheet["parameters"].items():
        tool, config = tool_of(param)
        if tool != "ngspice":
            errors[name] = f"{tool} is not run on the schematic netlist"
            continue
        if failures and name in failures:
            errors[name] = (f"{len(failures[name])} runs failed, first: {failures[name][0]}")
            continue
        try:
            found[name] = _entries(config, Path(parameters_dir) / name)
        except JoltError as error:
            errors[name] = str(error)
    return found, errors


def where(conditions: dict) -> str:
    keys = [key for key in ("corner", "temperature", "case") if key in conditions]
    return " ".join(f"{key}={conditions[key]}" for key in keys)


def judge(sheet: dict, results: dict, errors=None) -> list[dict]:
    """One row per bound of each parameter: the worst value, where it is, and pass or fail."""
    rows = []
    for name, param in sheet["parameters"].items():
        for result, bounds in param["spec"].items():
            for entry, pick in (("minimum", min), ("maximum", max)):
                if entry not in bounds:
                    continue
                limit = float(bounds[entry]["value"])
                row = {"parameter": name, "display": param.get("display", name),
                       "result": result, "bound": entry, "limit": limit}
                if name not in results:
                    reason = (errors or {}).get(name, "no runs")
                    simulated = tool_of(param)[0] == "ngspice"
                    row.update(value=None, where=reason,
                               status="not run" if simulated else "layout figure")
                    rows.append(row)
                    continue
                values = [(entry_values[result], conditions) for conditions, entry_values
                          in results[name] if result in entry_values]
                if len(values) != len(results[name]):
                    raise DatasheetError(f"parameter {name}: a run gives no {result}")
                if any(not math.isfinite(value) for value, _ in values):
                    raise DatasheetError(f"parameter {name}: {result} is not a finite number")
                value, conditions = pick(values, key=lambda item: item[0])
                met = value >= limit if entry == "minimum" else value <= limit
                row.update(value=value, where=where(conditions), runs=len(values),
                           status="pass" if met else "fail")
                rows.append(row)
    return rows


def report_text(sheet: dict, rows: list[dict], engine: str, source: str) -> str:
    lines = [f"# {sheet['name']} datasheet results", "",
             f"Engine {engine}, schematic netlist, runs in {source}. Each line gives the worst "
             f"value of one bound over the runs of its parameter.", "",
             "| Parameter | Result | Bound | Limit | Value | At | Runs | Status |",
             "|---|---|---|---:|---:|---|---:|---|"]
    for name in sheet.get("_left_out", {}):
        lines.append(f"| {name} | | | | | | 0 | left out by the corners or temperatures asked for |")
    for row in rows:
        value = "" if row["value"] is None else f"{row['value']:.5g}"
        lines.append(f"| {row['parameter']} | {row['result']} | {row['bound']} | "
                     f"{row['limit']:g} | {value} | {row['where']} | {row.get('runs', 0)} | "
                     f"{row['status']} |")
    return "\n".join(lines) + "\n"


def run(sheet_path, engine: str, out, jobs: int = 2, parameters=None, corners=None,
        temperatures=None, samples=None) -> tuple[list[dict], Path]:
    """Runs the datasheet with one engine, writes its report, and returns the rows."""
    if engine not in ENGINES:
        raise DatasheetError(f"unknown engine {engine}, expected one of {', '.join(ENGINES)}")
    if jobs < 1:
        raise DatasheetError(f"--jobs must be at least 1 (got {jobs})")
    sheet = narrowed(load(sheet_path), parameters, corners, temperatures, samples)
    out = Path(out) / engine
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    failures = None
    if engine == "cace":
        run_dir = run_cace(sheet, out, jobs)
        parameters_dir = run_dir / "parameters"
    else:
        failures = run_ngspice(sheet, out, jobs)
        parameters_dir = out / "parameters"
    rows = judge(sheet, *collect(sheet, parameters_dir, failures))
    report = out / f"{sheet['name']}.md"
    report.write_text(report_text(sheet, rows, engine, os.path.relpath(parameters_dir)))
    (out / "results.json").write_text(json.dumps(rows, indent=1) + "\n")
    return rows, report
