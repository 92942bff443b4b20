kit = "asap7"
corners = ["tt"
