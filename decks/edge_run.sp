    * @NAME@ EDGE
    setcirc @CIRCUIT@
    alter cload = $&cl
    let tries_@EDGE@ = 0
    let again = 1
    while again > 0
@SETUP@
      tran @TSTEP@ $&tstop 0 @TMAX@
      let edge_time = @EDGE_CONST@ + @EDGE_HOLDS@ * hold
      meas tran @EDGE@_delay trig v(@INPUT@) val=@IN_MID@ @INPUT_EDGE@=1 td=$&edge_time targ v(@OUTPUT@) val=@OUT_MID@ @EDGE@=1 td=$&edge_time
      meas tran @EDGE@_start when v(@OUTPUT@)=@START_LEVEL@ @EDGE@=1 td=$&edge_time
      meas tran @EDGE@_end when v(@OUTPUT@)=@END_LEVEL@ @EDGE@=1 td=$&edge_time
      let kept_delay_@EDGE@ = @EDGE@_delay
      let kept_slew_@EDGE@ = @EDGE@_end - @EDGE@_start

      * GRID CHECK
      * An output edge outside its grid is run again once, with the grid
      * placed from this run.
      let @EDGE@_low = mid + delay_@EDGE@ - @HALF_COUNT@ * spacing_@EDGE@
      let @EDGE@_high = mid + delay_@EDGE@ + @HALF_COUNT@ * spacing_@EDGE@
      let again = 0
      if (@EDGE@_start < @EDGE@_low) | (@EDGE@_end > @EDGE@_high)
        if tries_@EDGE@ < 1
          let again = 1
          let delay_@EDGE@ = kept_delay_@EDGE@
          let spacing_@EDGE@ = kept_slew_@EDGE@ / @SLEW_DIVISOR@
        end
      end
      let tries_@EDGE@ = tries_@EDGE@ + 1
      if again < 1
        wrdata @EDGE@_$&point @VECTORS@
      end
      destroy all
    end
