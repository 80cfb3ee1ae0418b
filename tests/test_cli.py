# -----------------------------------------------------------------------------
# test_cli.py
# Main job's profile and corner agreement
# -----------------------------------------------------------------------------
from dataclasses import replace
from pathlib import Path

import pytest

from wearout import kit
from wearout.cli import check_lifetime
from wearout.profile import ProfileError, load_profile

DEFAULT = Path(__file__).resolve().parents[1] / "models" / "activity" / "default.toml"


def test_lifetime_at_and_past_the_limit():
    profile = load_profile(DEFAULT)
    check_lifetime(profile, kit.AGED)
    check_lifetime(replace(profile, lifetime_s=profile.lifetime_s + 1.0), kit.AGED)
    for offset in (1.001, -1.001):
        with pytest.raises(ProfileError, match="is aged 10 years"):
            check_lifetime(replace(profile, lifetime_s=profile.lifetime_s + offset), kit.AGED)
