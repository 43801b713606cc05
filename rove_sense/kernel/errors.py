class DesignError(ValueError):
    """A generator was asked for something the kit or the plan does not allow."""


class RulesError(ValueError):
    """The kit's rules file is missing, incomplete or malformed."""
