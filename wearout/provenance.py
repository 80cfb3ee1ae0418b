# -----------------------------------------------------------------------------
# provenance.py
# What an aged corner was made under
# -----------------------------------------------------------------------------
import hashlib
import json
from pathlib import Path

RECORD = "corner.json"
RECORD_KEYS = ("corner", "lifetime_years", "stress_supply_v", "profile", "card")
PROFILE_KEYS = ("path", "name", "sha256", "seed")
CARD_KEYS = ("path", "name", "sha256")


class ProvenanceError(RuntimeError):
    pass


def file_digest(path):
    try:
        return hashlib.sha256(Path(path).read_bytes()).hexdigest()
    except OSError as error:
        raise ProvenanceError(f"{path}: cannot read ({error.strerror or error})") from None


def corner_record(corner, profile, card, card_path, vdd):
    """The record of an aged corner: its profile, card, lifetime and stress supply."""
    return {
        "corner": corner.name,
        "lifetime_years": corner.lifetime_years,
        "stress_supply_v": profile.supply_v if profile.supply_v is not None else vdd,
        "profile": {"path": profile.source, "name": profile.name, "sha256": profile.digest, "seed": profile.seed},
        "card": {"path": str(card_path), "name": card.name, "sha256": file_digest(card_path)},
    }


def record_path(folder):
    return Path(folder) / RECORD


def read_record(folder):
    path = record_path(folder)
    try:
        record = json.loads(path.read_text())
    except FileNotFoundError:
        raise ProvenanceError(f"{path} not found; the corner's netlists were not written by wearout job") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ProvenanceError(f"{path}: {error}") from None
    for keys, table, where in ((RECORD_KEYS, record, ""), (PROFILE_KEYS, record.get("profile"), "profile."),
                               (CARD_KEYS, record.get("card"), "card.")):
        if not isinstance(table, dict):
            raise ProvenanceError(f"{path}: {where.rstrip('.')} is not a table")
        missing = [key for key in keys if key not in table]
        if missing:
            raise ProvenanceError(f"{path}: {', '.join(where + key for key in missing)} missing")
    return record


def claim(folder, record):
    """Write the record into a corner folder, refusing a folder that another profile or card aged."""
    path = record_path(folder)
    if path.is_file():
        held = read_record(folder)
        for part in ("profile", "card"):
            if held[part]["sha256"] != record[part]["sha256"]:
                raise ProvenanceError(
                    f"{Path(folder)} was aged under {part} {held[part]['path']} (sha256 "
                    f"{held[part]['sha256'][:12]}), not {record[part]['path']} (sha256 "
                    f"{record[part]['sha256'][:12]}); give the profile a name of its own, or remove the folder")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record, indent=1) + "\n")
    return path


def header_lines(record, lvf_seed=None):
    """Lines of a Liberty header comment that say what an aged corner was made under."""
    profile, card = record["profile"], record["card"]
    lines = [f"profile {profile['name']}: {profile['path']} (sha256 {profile['sha256']}), "
             f"classifier seed {profile['seed']}",
             f"card {card['name']}: {card['path']} (sha256 {card['sha256']})",
             f"lifetime {record['lifetime_years']:g} years, stress supply {record['stress_supply_v']:g} V"]
    lines.append("LVF base seed " + (f"{lvf_seed}" if lvf_seed is not None else "none (no LVF)"))
    return lines


def liberty_header(path):
    """Comment lines at the top of a written Liberty, before its library group."""
    lines = []
    try:
        with Path(path).open() as stream:
            for line in stream:
                text = line.strip()
                if not text.startswith("/*"):
                    break
                if not text.endswith("*/"):
                    raise ProvenanceError(f"{path}: header comment {text[:40]!r} is not closed on its line")
                lines.append(text[2:-2].strip())
    except OSError as error:
        raise ProvenanceError(f"{path}: cannot read ({error.strerror or error})") from None
    if not lines:
        raise ProvenanceError(f"{path} has no header comment")
    return lines
