# Model record script tests

case model_records_refuses_an_unknown_option {
    expect_failure {*usage: model_records.tcl*} model_records.tcl -recrod
    expect_failure {*usage: model_records.tcl*} model_records.tcl -record extra
}
